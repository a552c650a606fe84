module olesig_sequencer (clk, comp);
 input clk;
 input comp;

 sky130_fd_sc_hd__dfrtp_1 \comp_q$_DFF_PN0_  (.CLK(clk),
    .D(comp),
    .Q(net1));
 sky130_fd_sc_hd__inv_1 _101_ (.A(net1),
    .Y(net2));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_12 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_7 ();
 sky130_fd_sc_hd__decap_4 FILLER_1_3 ();
 sky130_fd_sc_hd__clkbuf_16 clkbuf_0_clk (.A(clk),
    .X(clk_tree));
endmodule
