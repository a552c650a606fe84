// Reset test of olesig_sequencer in Icarus: any output left unknown once reset is asserted fails
`timescale 1ns / 1ps

module olesig_sequencer_reset_tb;

  localparam real PERIOD = 25.0;
  localparam int OUTPUT_BITS = 18;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic [1:0] mode = 2'bxx;
  logic       comp = 1'bx;

  logic       in_en, pre, rdac_en, t_swap, cdac_en, res_en, pass, force_en, force_bit, done;
  logic [7:0] count;
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  logic       checking = 1'b0;
  int         checks = 0;
  int         unknown_outputs;
  int unsigned seed = 32'd20261;
  logic [1:0] modes [4] = '{2'b01, 2'b10, 2'b11, 2'b00};

  olesig_sequencer dut (
    .clk(clk), .rst_n(rst_n), .mode(mode), .comp(comp),
    .in_en(in_en), .pre(pre), .rdac_en(rdac_en), .t_swap(t_swap), .cdac_en(cdac_en),
    .res_en(res_en), .pass(pass), .force_en(force_en), .force_bit(force_bit),
    .count(count), .done(done)
  );

  assign outputs = {in_en, pre, rdac_en, t_swap, cdac_en, res_en, pass, force_en, force_bit, done, count};

  // Sample every output just before each clock edge and right after reset is asserted
  task automatic check_outputs();
    checks++;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        if (!ever_unknown[i]) $display("unknown output bit %0d (%b) at %0t ns", i, outputs[i], $time);
        ever_unknown[i] = 1'b1;
      end
  endtask

  always #(PERIOD / 2) clk = ~clk;

  always @(clk) if (checking) begin
    #(PERIOD / 2 - 0.5);
    check_outputs();
  end

  // A comparator level that changes now and then, as the ramps and the loop make it
  always @(negedge clk) if (rst_n === 1'b1) begin
    #2.0;
    comp = ($urandom(seed) % 5 == 0) ? ~comp : comp;
    seed = seed + 1;
  end

  task automatic reset_pulse(input logic [1:0] next_mode, input real low_time);
    rst_n = 1'b0;
    #0.1;
    checking = 1'b1;
    check_outputs();
    #(low_time);
    mode = next_mode;
    comp = 1'b0;
    rst_n = 1'b1;
  endtask

  initial begin
    // Power up with no clock edge yet: the reset alone must set every output
    #3.3;
    reset_pulse(2'b00, 70.0);
    repeat (80) @(posedge clk);

    // Reset again in each mode, released away from the clock edges, with the comparator unknown while reset is low
    foreach (modes[i]) begin
      #(1.7 + 3.1 * i);
      comp = 1'bx;
      reset_pulse(modes[i], 40.0 + 7.3 * i);
      repeat (700) @(posedge clk);
    end

    unknown_outputs = $countones(ever_unknown);
    $display("reset_checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
