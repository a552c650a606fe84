// Stand-in for olesig_sequencer in the reset test's own tests: DONE, and with TWO_UNRESET also COUNT[3], never reset
module olesig_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] mode,
  input  logic       comp,
  output logic       in_en,
  output logic       pre,
  output logic       rdac_en,
  output logic       t_swap,
  output logic       cdac_en,
  output logic       res_en,
  output logic       pass,
  output logic       force_en,
  output logic       force_bit,
  output logic [7:0] count,
  output logic       done
);

  logic [8:0] controls;
  logic [7:0] counter;
  logic       flag, spare;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      controls <= 9'b010000110;
      counter  <= '0;
    end else begin
      controls <= {controls[7:0], controls[8]};
      counter  <= counter + 8'd1;
    end

  // No reset on these, so each keeps its unknown start
  always_ff @(posedge clk) begin
    flag  <= flag ^ comp;
    spare <= spare ^ comp;
  end

  assign {in_en, pre, rdac_en, t_swap, cdac_en, res_en, pass, force_en, force_bit} = controls;
  assign done = flag;
`ifdef TWO_UNRESET
  assign count = {counter[7:4], spare, counter[2:0]};
`else
  assign count = counter;
`endif

endmodule
