// Testbench of the real-number model with the sequencer, timed as the transistor benches are (first CLK rise at
// 5 ns, 25 ns period, reset released at 20 ns). It writes one line at every comparator instant: cycle, comparator
// decision, retimed bit, x2 and the y1 sample behind it. With +replay=FILE ("cycle bit" lines) the listed cycles'
// bits are forced through the mux in place of the comparator's. With +open_loop=1 the CT integrator takes the
// input alone (R-DAC legs on VTP and VTN, resonator and C-DAC off) and the SC stage passes y1 to the comparator.
`timescale 1ns / 1fs

module olesig_model_bench;

  int    cycles     = 1024;
  int    mode_code  = 0;
  int    trim_code  = 3;
  string out_name   = "model.txt";
  string replay_name;
  bit    replaying  = 1'b0;
  int    open_loop  = 0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [1:0] mode;
  logic [2:0] trim;
  logic       comp, dout;
  logic       in_en, pre, rdac_en, t_swap, cdac_en, res_en, pass, force_en, force_bit;
  logic [7:0] count;
  logic       done;
  logic       replay_en = 1'b0, replay_bit = 1'b0;
  localparam int REPLAY_CYCLES = 65536;
  logic       replay_listed [REPLAY_CYCLES];
  logic       replay_value [REPLAY_CYCLES];
  int         out_file;

  olesig_sequencer sequencer (
    .clk, .rst_n, .mode, .comp,
    .in_en, .pre, .rdac_en, .t_swap, .cdac_en, .res_en, .pass, .force_en, .force_bit, .count, .done
  );

  wire open = open_loop != 0;

  olesig_model model (
    .clk, .in_en(open | in_en), .pre(!open & pre), .rdac_en(!open & rdac_en), .t_swap(!open & t_swap),
    .cdac_en(!open & cdac_en), .res_en(!open & res_en), .pass(open | pass),
    .force_en(open | force_en | replay_en), .force_bit(!open & (replay_en ? replay_bit : force_bit)),
    .trim, .comp, .dout
  );

  initial begin
    int replay_file, cycle, value, status;
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("mode_code=%d", mode_code));
    void'($value$plusargs("trim_code=%d", trim_code));
    void'($value$plusargs("out=%s", out_name));
    void'($value$plusargs("open_loop=%d", open_loop));
    mode = 2'(mode_code);
    trim = 3'(trim_code);

    if ($value$plusargs("replay=%s", replay_name)) begin
      replaying = 1'b1;
      replay_file = $fopen(replay_name, "r");
      if (replay_file == 0) $fatal(1, "cannot read %s", replay_name);
      while (!$feof(replay_file)) begin
        status = $fscanf(replay_file, "%d %d\n", cycle, value);
        if (status != 2 || cycle < 0 || cycle >= REPLAY_CYCLES) $fatal(1, "%s: unreadable line", replay_name);
        replay_listed[cycle] = 1'b1;
        replay_value[cycle]  = value[0];
      end
      $fclose(replay_file);
    end

    out_file = $fopen(out_name, "w");
    if (out_file == 0) $fatal(1, "cannot write %s", out_name);
  end

  // Clock and reset
  initial begin
    #5.0;
    forever begin
      clk = 1'b1;
      #12.5;
      clk = 1'b0;
      #12.5;
    end
  end

  initial begin
    #20.0;
    rst_n = 1'b1;
  end

  // Comparator instants
  int rise = 0;
  always @(posedge clk) begin
    if (replaying) begin
      replay_en  = rise < REPLAY_CYCLES && replay_listed[rise] === 1'b1;
      replay_bit = replay_en ? replay_value[rise] : 1'b0;
    end
    #0.001;
    $fdisplay(out_file, "%0d %0d %0d %.9e %.9e", rise, comp, dout, model.x2, model.y1_sample);
    rise++;
    if (rise >= cycles) begin
      $fclose(out_file);
      $finish;
    end
  end

endmodule
