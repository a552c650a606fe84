* Olesig modulator top level
* The deck defines the sequencer's model, olesig_sequencer (d_cosim), with the library's path.

.subckt olesig VDD VSS INP INN VREFP VREFN VCM VTP VTN IBIAS CLK RST_N MODE1 MODE0 TRIM2 TRIM1 TRIM0
+ DOUT DONE COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0

* clock phases
xclock VDD VSS CLK phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkc clkr clock_gen

* first integrator, active RC
* The OTA outputs and the CMFB loop are pins of the cell, joined here.
xct VDD VSS IBIAS ib_sc INP INN VCM VREFP VREFN VTP VTN y1p y1n x2p x2n phi1 phi1b phi2 phi2b
+ bit bitb dacon prer in_en t_swap res_en y1p y1n ct_cm ct_cm ct_integrator

* second integrator, switched capacitor
xsc VDD VSS ib_sc y1p y1n x2p x2n VCM VREFP VREFN phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb clkr
+ bit bitb cdac_en pass TRIM0 TRIM1 TRIM2 sc_integrator

* quantizer and retiming
xcomp VDD VSS x2p x2n clkc clkr force_en force_bit rdac_en pre comp bit bitb dacon prer DOUT comparator

* sequencer
* Bridges switch at 1 ps and the cosim vectors are listed MSB first, as the d_cosim shim reads them.
aseq_in [CLK RST_N MODE1 MODE0 comp] [d_clk d_rst_n d_mode1 d_mode0 d_comp] olesig_logic_in
aseq [d_clk d_rst_n d_mode1 d_mode0 d_comp]
+ [d_in_en d_pre d_rdac_en d_t_swap d_cdac_en d_res_en d_pass d_force_en d_force_bit
+ d_done d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0] olesig_sequencer
aseq_out [d_in_en d_pre d_rdac_en d_t_swap d_cdac_en d_res_en d_pass d_force_en d_force_bit]
+ [s_in_en s_pre s_rdac_en s_t_swap s_cdac_en s_res_en s_pass s_force_en s_force_bit] olesig_logic_out
aseq_flags [d_done d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0]
+ [DONE COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0] olesig_logic_out

* sequencer output drive, about a small standard cell
rin_en s_in_en in_en 1k
rpre s_pre pre 1k
rrdac_en s_rdac_en rdac_en 1k
rt_swap s_t_swap t_swap 1k
rcdac_en s_cdac_en cdac_en 1k
rres_en s_res_en res_en 1k
rpass s_pass pass 1k
rforce_en s_force_en force_en 1k
rforce_bit s_force_bit force_bit 1k

.model olesig_logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model olesig_logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* wire loads between blocks, estimated
cw_y1p y1p VSS 25f
cw_y1n y1n VSS 25f
cw_x2p x2p VSS 20f
cw_x2n x2n VSS 20f
cw_bit bit VSS 40f
cw_bitb bitb VSS 40f
cw_dacon dacon VSS 15f
cw_prer prer VSS 15f
cw_comp comp VSS 20f
cw_ib ib_sc VSS 30f
cw_phi1 phi1 VSS 30f
cw_phi1b phi1b VSS 30f
cw_phi2 phi2 VSS 30f
cw_phi2b phi2b VSS 30f
cw_phi1e phi1e VSS 20f
cw_phi1eb phi1eb VSS 20f
cw_phi2e phi2e VSS 20f
cw_phi2eb phi2eb VSS 20f
cw_clkc clkc VSS 10f
cw_clkr clkr VSS 15f
cw_in_en in_en VSS 10f
cw_pre pre VSS 10f
cw_rdac_en rdac_en VSS 10f
cw_t_swap t_swap VSS 10f
cw_cdac_en cdac_en VSS 10f
cw_res_en res_en VSS 10f
cw_pass pass VSS 10f
cw_force_en force_en VSS 10f
cw_force_bit force_bit VSS 10f
.ends olesig
