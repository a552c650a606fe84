// Self-checking testbench of olesig_sequencer around the real-number model, run in Icarus (iverilog -g2012)
`timescale 1ns / 1fs

module olesig_sequencer_tb;

  localparam real PERIOD_NS = 25.0;
  localparam int  REPORTED = 40;

  typedef enum {HOLD, HOLD_SWAPPED, RUN, RAMP_DOWN, RAMP_UP, PULSE, OBSERVE} phase_t;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [1:0] mode = 2'b00;
  logic [2:0] trim = 3'd3;
  logic       in_en, pre, rdac_en, t_swap, cdac_en, res_en, pass, force_en, force_bit;
  logic [7:0] count;
  logic       done;
  logic       comp, dout;

  int    failures = 0;
  string scenario = "start";

  olesig_sequencer sequencer (
    .clk, .rst_n, .mode, .comp,
    .in_en, .pre, .rdac_en, .t_swap, .cdac_en, .res_en, .pass, .force_en, .force_bit, .count, .done
  );

  // No kT/C, so that every ramp ends where its R, C and bench voltages put it
  olesig_model #(.KTC_NOISE(0)) model (
    .clk, .in_en, .pre, .rdac_en, .t_swap, .cdac_en, .res_en, .pass, .force_en, .force_bit,
    .trim, .comp, .dout
  );

  // First rise at 5 ns, as in the transistor benches
  initial begin
    #5.0;
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2);
      clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  // Control levels of each phase, in the order in_en pre rdac_en t_swap cdac_en res_en pass force_en force_bit.
  // The R-DAC legs sit on VTP and VTN while rdac_en is low, and the forced bit matters only where it reaches a DAC.
  function automatic logic [8:0] levels(phase_t phase);
    case (phase)
      HOLD:         return 9'b0_1_0_0_0_0_1_0_0;
      HOLD_SWAPPED: return 9'b0_1_0_1_0_0_1_0_0;
      RUN:          return 9'b1_0_1_0_1_1_0_0_0;
      RAMP_DOWN:    return 9'b0_0_1_0_0_0_1_1_1;
      RAMP_UP:      return 9'b0_0_1_1_0_0_1_1_0;
      PULSE:        return 9'b0_0_1_0_1_1_0_1_1;
      OBSERVE:      return 9'b0_0_0_0_0_1_0_0_0;
      default:      return 'x;
    endcase
  endfunction

  function automatic logic [8:0] cares(phase_t phase);
    case (phase)
      HOLD, HOLD_SWAPPED: return 9'b1_1_1_1_1_1_1_0_0;
      RUN:                return 9'b1_1_1_1_1_1_1_1_0;
      OBSERVE:            return 9'b1_1_1_0_1_1_1_1_0;
      default:            return 9'b1_1_1_1_1_1_1_1_1;
    endcase
  endfunction

  function automatic string phase_name(phase_t phase);
    case (phase)
      HOLD:         return "hold";
      HOLD_SWAPPED: return "hold, legs swapped";
      RUN:          return "run";
      RAMP_DOWN:    return "first ramp";
      RAMP_UP:      return "second ramp";
      PULSE:        return "forced pulse";
      OBSERVE:      return "observe";
      default:      return "?";
    endcase
  endfunction

  function automatic void fail(input string what);
    failures++;
    if (failures <= REPORTED) $display("FAIL %0.1f ns, %s: %s", $realtime, scenario, what);
  endfunction

  task automatic check_outputs(input phase_t phase, input int expected_count, input logic expected_done);
    logic [8:0] controls;
    controls = {in_en, pre, rdac_en, t_swap, cdac_en, res_en, pass, force_en, force_bit};
    if ($isunknown(controls) || ((controls ^ levels(phase)) & cares(phase)) != 0)
      fail($sformatf("controls %b, expected %s %b (compared %b)", controls, phase_name(phase), levels(phase),
                     cares(phase)));
    if (done !== expected_done) fail($sformatf("DONE %b, expected %b", done, expected_done));
    if (count !== 8'(expected_count)) fail($sformatf("COUNT %0d, expected %0d", count, expected_count));
  endtask

  // The next rising edges each leave the outputs in one phase
  task automatic expect_phase(input phase_t phase, input int edges, input int expected_count = 0,
                              input logic expected_done = 1'b0);
    repeat (edges) begin
      @(posedge clk);
      #2.0;
      check_outputs(phase, expected_count, expected_done);
    end
  endtask

  // MODE changes after a falling edge, so the next rising edge is the first to see it
  task automatic change_mode(input logic [1:0] next_mode);
    @(negedge clk);
    #5.0;
    mode = next_mode;
  endtask

  // Reset asserted between edges must take every output to the hold levels at once
  task automatic reset_into(input logic [1:0] next_mode);
    @(negedge clk);
    #4.0;
    rst_n = 1'b0;
    #1.0;
    check_outputs(HOLD, 0, 1'b0);
    repeat (2) @(negedge clk);
    #3.0;
    mode  = next_mode;
    rst_n = 1'b1;
  endtask

  // Bench voltages and circuit values, written into the model while the sequencer holds the integrators. The CT
  // OTA's gain is raised, because at 70 dB its leak moves a 150-cycle ramp by half a cycle.
  task automatic set_circuit(input real r_pre, input real c_int, input real vref_span, input real v_test,
                             input real comp_offset, input real input_dc);
    model.r_pre       = r_pre;
    model.r_dac       = r_pre;
    model.c_int       = c_int;
    model.vref_span   = vref_span;
    model.v_test      = v_test;
    model.comp_offset = comp_offset;
    model.input_dc    = input_dc;
    model.ct_gain_db  = 120.0;
  endtask

  // Count of one ramp. y1 starts at V_TEST R_pre / R_dac and moves at V_RT / (R_dac C_int) from the R-DAC edge,
  // LOOP_DELAY after the ramp's first clock edge, towards the level where the comparator flips (its offset referred
  // back through Cs / Cf2). Cs samples y1 at each falling edge, the comparator decides at the next rise, and the
  // sequencer reads it at the fall after that, so a ramp whose first sample past that level is sample k counts k + 1.
  function automatic int ramp_count(input logic second);
    real start, threshold, distance, crossing, position;
    start     = model.v_test * model.r_pre / model.r_dac;
    threshold = -model.comp_offset * model.cf2 / model.cs;
    distance  = second ? start + threshold : start - threshold;
    if (distance <= 0.0) return 0;
    crossing = distance * model.r_dac * model.c_int / model.vref_span;
    position = (crossing + model.loop_delay - 0.5 * model.period) / model.period;
    if (position < 0.0) return 1;
    if (position - $floor(position) < 0.2 || position - $floor(position) > 0.8)
      fail($sformatf("bench values put a crossing within 0.2 cycle of a sample (%.3f cycles)", position));
    return int'($floor(position)) + 2;
  endfunction

  function automatic int clip(input int value);
    return value > 255 ? 255 : value;
  endfunction

  // RC test from the start of its first hold: both ramps, then DONE with the summed count. The count runs on through
  // both ramps, and a ramp that has not tripped when it is at 255 ends the test there as a time-out.
  task automatic rc_test(input int first_hold, input int done_edges);
    int first, second;
    first  = ramp_count(1'b0);
    second = ramp_count(1'b1);
    $display("%s: ramps of %0d and %0d expected", scenario, first, second);
    expect_phase(HOLD, first_hold);
    if (first > 255) begin
      expect_phase(RAMP_DOWN, 256);
    end else begin
      expect_phase(RAMP_DOWN, first + 1);
      expect_phase(HOLD_SWAPPED, 64);
      expect_phase(RAMP_UP, (first + second > 255 ? 255 - first : second) + 1);
    end
    expect_phase(HOLD, done_edges, clip(first + second), 1'b1);
  endtask

  // Bit density of DOUT, read on the falling edges
  task automatic check_density(input int bits, input real expected);
    int ones;
    real density;
    ones = 0;
    repeat (bits) begin
      @(negedge clk);
      ones += (dout === 1'b1);
      if (dout !== 1'b0 && dout !== 1'b1) fail("DOUT unknown");
      if (done !== 1'b0 || count !== 8'd0) fail($sformatf("run mode with DONE %b and COUNT %0d", done, count));
    end
    density = real'(ones) / real'(bits);
    if (density < expected - 0.01 || density > expected + 0.01)
      fail($sformatf("DOUT density %.4f over %0d bits, expected %.4f", density, bits, expected));
  endtask

  // Impulse test from its first hold: one forced cycle of bit 1, which pulls x2 below zero, then the open loop
  task automatic impulse_test(input int first_hold, input int observed_edges);
    expect_phase(HOLD, first_hold);
    expect_phase(PULSE, 1);
    @(negedge clk);
    if (dout !== 1'b1) fail($sformatf("DOUT %b in the forced cycle", dout));
    repeat (8) begin
      @(posedge clk);
      #2.0;
      check_outputs(OBSERVE, 0, 1'b0);
      @(negedge clk);
      if (dout !== 1'b0) fail($sformatf("DOUT %b after the forced pulse", dout));
    end
    expect_phase(OBSERVE, observed_edges);
  endtask

  initial begin
    int first;

    // Run mode with the loop closed at +0.25 and -0.5 of full scale
    scenario = "run mode";
    set_circuit(125.0e3, 1.5e-12, 1.0, 0.0, 0.0, 0.25);
    reset_into(2'b00);
    expect_phase(HOLD, 31);
    expect_phase(RUN, 16);
    fork
      expect_phase(RUN, 512);
      check_density(512, 0.625);
    join
    set_circuit(125.0e3, 1.5e-12, 1.0, 0.0, 0.0, -0.5);
    change_mode(2'b11);
    expect_phase(HOLD, 4);
    change_mode(2'b00);
    expect_phase(HOLD, 32);
    expect_phase(RUN, 16);
    fork
      expect_phase(RUN, 512);
      check_density(512, 0.25);
    join

    // RC test at nominal RC
    scenario = "RC test, nominal RC";
    set_circuit(125.0e3, 1.53e-12, 0.117, 0.5, 0.0, 0.0);
    reset_into(2'b01);
    rc_test(63, 40);

    // RC test at the corners' RC with a comparator offset, which moves the ramps apart and cancels in the sum
    scenario = "RC test, low RC and offset";
    set_circuit(107.5e3, 1.268e-12, 0.117, 0.5, 0.005, 0.0);
    reset_into(2'b01);
    rc_test(63, 10);
    scenario = "RC test, high RC and offset";
    set_circuit(145.2e3, 1.743e-12, 0.117, 0.5, -0.008, 0.0);
    reset_into(2'b01);
    rc_test(63, 10);

    // Long ramps: a sum that fits, one that saturates, one ramp that times out, and two
    scenario = "RC test, 120-cycle ramps";
    set_circuit(125.0e3, 1.507e-12, 0.0312, 0.5, 0.0, 0.0);
    reset_into(2'b01);
    rc_test(63, 10);
    scenario = "RC test, saturated sum";
    set_circuit(125.0e3, 1.507e-12, 0.025, 0.5, 0.0, 0.0);
    reset_into(2'b01);
    rc_test(63, 10);
    scenario = "RC test, first ramp times out";
    set_circuit(125.0e3, 1.523e-12, 0.02, 0.5, 0.1, 0.0);
    reset_into(2'b01);
    rc_test(63, 10);
    scenario = "RC test, both ramps time out";
    set_circuit(125.0e3, 1.5e-12, 0.005, 0.5, 0.0, 0.0);
    reset_into(2'b01);
    rc_test(63, 10);

    // Impulse test after reset, then another RC test straight from the open loop
    scenario = "impulse test";
    set_circuit(125.0e3, 1.5e-12, 0.117, 0.0, 0.0, 0.0);
    reset_into(2'b10);
    impulse_test(63, 100);
    scenario = "RC test after the impulse test";
    set_circuit(125.0e3, 1.53e-12, 0.117, 0.5, 0.0, 0.0);
    change_mode(2'b01);
    rc_test(64, 10);

    // DONE and COUNT clear when MODE changes, and run mode starts 32 edges later
    scenario = "run mode after DONE";
    change_mode(2'b00);
    expect_phase(HOLD, 32);
    expect_phase(RUN, 20);

    // MODE changes mid-ramp, mid-hold and on the edge where a hold would end
    scenario = "RC test left mid-ramp";
    reset_into(2'b01);
    expect_phase(HOLD, 63);
    expect_phase(RAMP_DOWN, 10);
    change_mode(2'b00);
    expect_phase(HOLD, 32);
    expect_phase(RUN, 20);

    scenario = "run hold restarted by a test mode";
    change_mode(2'b01);
    expect_phase(HOLD, 20);
    change_mode(2'b00);
    expect_phase(HOLD, 32);
    expect_phase(RUN, 5);

    scenario = "impulse hold left for the RC test";
    change_mode(2'b10);
    expect_phase(HOLD, 40);
    change_mode(2'b01);
    rc_test(64, 5);

    scenario = "RC hold left for the impulse test";
    set_circuit(125.0e3, 1.5e-12, 0.117, 0.0, 0.0, 0.0);
    change_mode(2'b00);
    expect_phase(HOLD, 5);
    change_mode(2'b01);
    expect_phase(HOLD, 30);
    change_mode(2'b10);
    impulse_test(64, 20);

    scenario = "test hold left on its last edge";
    set_circuit(125.0e3, 1.53e-12, 0.117, 0.5, 0.0, 0.0);
    reset_into(2'b01);
    expect_phase(HOLD, 63);
    change_mode(2'b00);
    expect_phase(HOLD, 32);
    expect_phase(RUN, 10);

    scenario = "one-cycle MODE pulse in run mode";
    change_mode(2'b01);
    expect_phase(HOLD, 1);
    change_mode(2'b00);
    expect_phase(HOLD, 32);
    expect_phase(RUN, 10);

    // Into 11 from the second ramp, held there, and out of it into a whole RC test
    scenario = "MODE 11 from the second ramp";
    reset_into(2'b01);
    first = ramp_count(1'b0);
    expect_phase(HOLD, 63);
    expect_phase(RAMP_DOWN, first + 1);
    expect_phase(HOLD_SWAPPED, 64);
    expect_phase(RAMP_UP, 5);
    change_mode(2'b11);
    expect_phase(HOLD, 300);
    scenario = "RC test out of MODE 11";
    change_mode(2'b01);
    rc_test(64, 10);

    // A MODE change seen on the edge where the second ramp trips wins over DONE
    scenario = "MODE change as the second ramp trips";
    change_mode(2'b00);
    expect_phase(HOLD, 32);
    expect_phase(RUN, 8);
    change_mode(2'b01);
    first = ramp_count(1'b0);
    expect_phase(HOLD, 64);
    expect_phase(RAMP_DOWN, first + 1);
    expect_phase(HOLD_SWAPPED, 64);
    expect_phase(RAMP_UP, ramp_count(1'b1) + 1);
    change_mode(2'b00);
    expect_phase(HOLD, 32);
    expect_phase(RUN, 10);

    // Reset mid-ramp and with DONE set
    scenario = "reset mid-ramp";
    change_mode(2'b01);
    expect_phase(HOLD, 64);
    expect_phase(RAMP_DOWN, 7);
    reset_into(2'b01);
    rc_test(63, 5);
    scenario = "reset with DONE set";
    reset_into(2'b00);
    expect_phase(HOLD, 31);
    expect_phase(RUN, 10);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
