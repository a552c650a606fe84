// d_cosim wrapper of the sequencer: one input and one output vector, listed MSB first in the deck
module olesig_cosim (
  input  [4:0]  din,
  output [17:0] dout
);

  wire       clk   = din[4];
  wire       rst_n = din[3];
  wire [1:0] mode  = din[2:1];
  wire       comp  = din[0];

  olesig_sequencer sequencer (
    .clk(clk), .rst_n(rst_n), .mode(mode), .comp(comp),
    .in_en(dout[17]), .pre(dout[16]), .rdac_en(dout[15]), .t_swap(dout[14]), .cdac_en(dout[13]),
    .res_en(dout[12]), .pass(dout[11]), .force_en(dout[10]), .force_bit(dout[9]),
    .done(dout[8]), .count(dout[7:0])
  );

endmodule
