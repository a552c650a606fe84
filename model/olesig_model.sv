// Real-number model of the Olesig modulator's analog path: CT integrator, SC integrator, comparator and both DACs.
// The CT integrator is advanced in closed form between events (sub-steps, the sampling instants at CLK fall and the
// R-DAC edges), so a tone near fs is filtered as the RC integrator filters it. The SC stage, the comparator and the
// retiming latch act once a cycle, and the sequencer's controls act as they do on the circuit.
//
// Every figure below is a parameter with the nominal design value as its default, and each can be overridden at run
// time by a plusarg of the same name in lower case (+r_in=126.3e3). Voltages are differential, in volts, and times
// are in seconds.
//
// | Parameter      | Meaning                                                                      |
// |----------------|------------------------------------------------------------------------------|
// | INPUT_DC       | input DC                                                                     |
// | TONE_AMPLITUDE | input tone amplitude (peak)                                                  |
// | TONE_HZ        | input tone frequency                                                         |
// | TONE_PHASE     | input tone phase at time zero, rad                                           |
// | VREF_SPAN      | VREFP - VREFN (1 V in run mode, V_RT in the test modes)                      |
// | V_TEST         | VTP - VTN                                                                    |
// | SEED           | seed of the noise, the edge wander and nothing else                          |
// | R_IN, R_DAC    | input and R-DAC resistors, switches included                                 |
// | R_PRE          | precharge resistor with S_pre                                                |
// | C_INT, C_G     | integrating and resonator capacitors                                         |
// | CS, CF2        | SC sampling and feedback capacitors                                          |
// | CDAC_BASE      | C-DAC at TRIM = 0                                                            |
// | CDAC_STEP      | C-DAC step per trim code                                                     |
// | CT_GAIN_DB     | CT OTA DC gain on its load                                                   |
// | CT_LOOP_HZ     | unity-gain frequency of the CT integrator's feedback loop                    |
// | CT_NOISE       | input-referred noise density of the CT integrator, V/rtHz (.noise estimate)  |
// | SC_GAIN_DB     | SC OTA DC gain                                                               |
// | SC_TAU         | SC integrator settling time constant                                         |
// | SC_TIME        | time that the SC integrator has to settle (phi2)                             |
// | LOOP_DELAY     | CLK rise to the R-DAC edge, less the lag of the sampling instant after CLK fall |
// | SKEW           | R-DAC 0-to-1 edge minus 1-to-0 edge                                          |
// | WANDER         | rms wander of the R-DAC edge                                                 |
// | COMP_OFFSET    | comparator offset, referred to x2                                            |
// | TEMPERATURE    | degrees C, for kT/C                                                          |
// | KTC_NOISE      | 1 adds kT/C of Cs and C_g, 0 leaves it out                                   |
// | PERIOD         | clock period that sets the sub-step                                          |
// | SUBSTEPS       | sub-steps of the CT integrator per period                                    |
`timescale 1ns / 1fs

module olesig_model #(
  parameter real INPUT_DC       = 0.0,
  parameter real TONE_AMPLITUDE = 0.0,
  parameter real TONE_HZ        = 0.0,
  parameter real TONE_PHASE     = 0.0,
  parameter real VREF_SPAN      = 1.0,
  parameter real V_TEST         = 0.0,
  parameter int  SEED           = 1,
  parameter real R_IN           = 125.0e3,
  parameter real R_DAC          = 125.0e3,
  parameter real R_PRE          = 125.0e3,
  parameter real C_INT          = 1.5e-12,
  parameter real C_G            = 10.65e-15,
  parameter real CS             = 0.36e-12,
  parameter real CF2            = 0.8e-12,
  parameter real CDAC_BASE      = 75.18e-15,
  parameter real CDAC_STEP      = 9.994e-15,
  parameter real CT_GAIN_DB     = 70.0,
  parameter real CT_LOOP_HZ     = 150.0e6,
  parameter real CT_NOISE       = 0.0,
  parameter real SC_GAIN_DB     = 70.0,
  parameter real SC_TAU         = 1.5e-9,
  parameter real SC_TIME        = 11.2e-9,
  parameter real LOOP_DELAY     = 4.43e-9,
  parameter real SKEW           = 0.0,
  parameter real WANDER         = 0.0,
  parameter real COMP_OFFSET    = 0.0,
  parameter real TEMPERATURE    = 27.0,
  parameter int  KTC_NOISE      = 1,
  parameter real PERIOD         = 25.0e-9,
  parameter int  SUBSTEPS       = 16
) (
  input  logic       clk,
  input  logic       in_en,
  input  logic       pre,
  input  logic       rdac_en,
  input  logic       t_swap,
  input  logic       cdac_en,
  input  logic       res_en,
  input  logic       pass,
  input  logic       force_en,
  input  logic       force_bit,
  input  logic [2:0] trim,
  output logic       comp,
  output logic       dout
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.14159265358979323846;
  // The controls from the sequencer settle well within this time after CLK rise, and the driver's earliest edge
  // comes later
  localparam real CAPTURE_NS = 1.0;

  // Run-time values
  real input_dc, tone_amplitude, tone_hz, tone_phase, vref_span, v_test;
  int  seed;
  real r_in, r_dac, r_pre, c_int, c_g, cs, cf2, cdac_base, cdac_step;
  real ct_gain_db, ct_loop_hz, ct_noise, sc_gain_db, sc_tau, sc_time;
  real loop_delay, skew, wander, comp_offset, temperature, period;
  int  ktc_noise, substeps;

  // State, public so that a testbench can read it
  real y_ideal;      // CT integrator output without the OTA's bandwidth
  real y1;           // CT integrator output
  real y1_sample;    // y1 as Cs holds it after CLK fall, noise included
  real x2;           // SC integrator output
  real t_now;        // time up to which the CT integrator has been advanced
  real dac_level;    // R-DAC leg voltage, + when the bit is 1
  logic bit_q;       // retiming latch
  logic in_on, pre_on;
  longint unsigned noise_state;

  initial begin
    input_dc       = INPUT_DC;
    tone_amplitude = TONE_AMPLITUDE;
    tone_hz        = TONE_HZ;
    tone_phase     = TONE_PHASE;
    vref_span      = VREF_SPAN;
    v_test         = V_TEST;
    seed           = SEED;
    r_in           = R_IN;
    r_dac          = R_DAC;
    r_pre          = R_PRE;
    c_int          = C_INT;
    c_g            = C_G;
    cs             = CS;
    cf2            = CF2;
    cdac_base      = CDAC_BASE;
    cdac_step      = CDAC_STEP;
    ct_gain_db     = CT_GAIN_DB;
    ct_loop_hz     = CT_LOOP_HZ;
    ct_noise       = CT_NOISE;
    sc_gain_db     = SC_GAIN_DB;
    sc_tau         = SC_TAU;
    sc_time        = SC_TIME;
    loop_delay     = LOOP_DELAY;
    skew           = SKEW;
    wander         = WANDER;
    comp_offset    = COMP_OFFSET;
    temperature    = TEMPERATURE;
    ktc_noise      = KTC_NOISE;
    period         = PERIOD;
    substeps       = SUBSTEPS;

    void'($value$plusargs("input_dc=%f", input_dc));
    void'($value$plusargs("tone_amplitude=%f", tone_amplitude));
    void'($value$plusargs("tone_hz=%f", tone_hz));
    void'($value$plusargs("tone_phase=%f", tone_phase));
    void'($value$plusargs("vref_span=%f", vref_span));
    void'($value$plusargs("v_test=%f", v_test));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("r_in=%f", r_in));
    void'($value$plusargs("r_dac=%f", r_dac));
    void'($value$plusargs("r_pre=%f", r_pre));
    void'($value$plusargs("c_int=%f", c_int));
    void'($value$plusargs("c_g=%f", c_g));
    void'($value$plusargs("cs=%f", cs));
    void'($value$plusargs("cf2=%f", cf2));
    void'($value$plusargs("cdac_base=%f", cdac_base));
    void'($value$plusargs("cdac_step=%f", cdac_step));
    void'($value$plusargs("ct_gain_db=%f", ct_gain_db));
    void'($value$plusargs("ct_loop_hz=%f", ct_loop_hz));
    void'($value$plusargs("ct_noise=%f", ct_noise));
    void'($value$plusargs("sc_gain_db=%f", sc_gain_db));
    void'($value$plusargs("sc_tau=%f", sc_tau));
    void'($value$plusargs("sc_time=%f", sc_time));
    void'($value$plusargs("loop_delay=%f", loop_delay));
    void'($value$plusargs("skew=%f", skew));
    void'($value$plusargs("wander=%f", wander));
    void'($value$plusargs("comp_offset=%f", comp_offset));
    void'($value$plusargs("temperature=%f", temperature));
    void'($value$plusargs("ktc_noise=%d", ktc_noise));
    void'($value$plusargs("period=%f", period));
    void'($value$plusargs("substeps=%d", substeps));

    noise_state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
    y_ideal     = 0.0;
    y1          = 0.0;
    y1_sample   = 0.0;
    x2          = 0.0;
    t_now       = 0.0;
    dac_level   = 0.0;
    bit_q       = 1'b0;
    in_on       = 1'b0;
    pre_on      = 1'b1;
    comp        = 1'b0;
    dout        = 1'b0;
  end

  // Seeded Gaussian numbers, xorshift64* and Box-Muller, identical in every simulator
  function automatic real uniform();
    noise_state ^= noise_state >> 12;
    noise_state ^= noise_state << 25;
    noise_state ^= noise_state >> 27;
    return (real'((noise_state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real first, second;
    first  = uniform();
    second = uniform();
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
  endfunction

  function automatic real db_to_gain(real db);
    return $pow(10.0, db / 20.0);
  endfunction

  // Tone integral: the integral over [0, h] of exp(-rate (h - s)) sin(w (t0 + s) + phase) ds
  function automatic real tone_integral(real t0, real h, real rate);
    real w, theta, decay, re, im;
    w     = 2.0 * PI * tone_hz;
    theta = w * t0 + tone_phase;
    decay = $exp(-rate * h);
    re    = $cos(theta + w * h) - decay * $cos(theta);
    im    = $sin(theta + w * h) - decay * $sin(theta);
    return (im * rate - re * w) / (rate * rate + w * w);
  endfunction

  // CT integrator over one piece [t_now, t_now + h] with constant controls and DAC level.
  // The OTA's finite gain makes the integrator leak through the resistors on its summing node, and its bandwidth is
  // a first-order lag of the loop, applied to y_ideal taken as linear across the piece.
  task automatic ct_piece(real h);
    real gain, c_eff, conductance, rate, drive, decay, y_start, slope, lag, lag_decay, noise;
    gain        = db_to_gain(ct_gain_db);
    c_eff       = c_int * (1.0 + 1.0 / gain);
    conductance = (in_on ? 1.0 / r_in : 0.0) + 1.0 / r_dac + (pre_on ? 1.0 / r_pre : 0.0);
    rate        = conductance / (gain * c_eff) + (pre_on ? 1.0 / (r_pre * c_eff) : 0.0);
    drive       = (in_on ? input_dc / r_in : 0.0) - dac_level / r_dac;
    decay       = $exp(-rate * h);
    y_start     = y_ideal;

    y_ideal = y_ideal * decay + drive / c_eff * (1.0 - decay) / rate;
    if (in_on && tone_amplitude != 0.0) begin
      if (tone_hz == 0.0)
        y_ideal += tone_amplitude * $sin(tone_phase) / (r_in * c_eff) * (1.0 - decay) / rate;
      else
        y_ideal += tone_amplitude / (r_in * c_eff) * tone_integral(t_now, h, rate);
    end

    // Input-referred white noise: its integral over h has a variance of CT_NOISE^2 h / 2
    if (ct_noise > 0.0) begin
      noise = ct_noise * $sqrt(h / 2.0) * gaussian();
      y_ideal += noise / (r_in * c_eff);
    end

    lag       = 1.0 / (2.0 * PI * ct_loop_hz);
    lag_decay = $exp(-h / lag);
    slope     = (y_ideal - y_start) / h;
    y1        = y_ideal - slope * lag + (y1 - y_start + slope * lag) * lag_decay;
    t_now    += h;
  endtask

  task automatic ct_advance(real t_end);
    real step, h;
    step = period / real'(substeps);
    while (t_now < t_end - 1.0e-15) begin
      h = (t_end - t_now < step) ? t_end - t_now : step;
      ct_piece(h);
    end
  endtask

  // Sampling instant at CLK fall: Cs takes y1, the resonator packet of x2 reaches the CT summing node, and the SC
  // integrator integrates during phi2 so that x2 is ready for the comparator at CLK rise.
  always @(negedge clk) begin
    real now, thermal, a2_dac, step, target, sc_gain, loading, sc_settled;
    // $realtime is read into a variable first, because Verilator 5.046 truncates it inside an expression
    now = $realtime;
    ct_advance(now * 1.0e-9);

    thermal   = BOLTZMANN * (temperature + 273.15);
    y1_sample = y1;
    // kT/C of Cs on both sides, in the sampling and the integrating phase
    if (ktc_noise != 0) y1_sample += $sqrt(4.0 * thermal / cs) * gaussian();

    if (res_en) begin
      y_ideal -= c_g / c_int * x2;
      y1      -= c_g / c_int * x2;
      if (ktc_noise != 0 && c_g > 0.0) y_ideal += c_g / c_int * $sqrt(4.0 * thermal / c_g) * gaussian();
    end

    a2_dac     = (cdac_base + cdac_step * real'(trim)) / cf2;
    sc_gain    = db_to_gain(sc_gain_db);
    loading    = 1.0 + (cs + cdac_base + cdac_step * real'(trim)) / cf2;
    step       = cs / cf2 * y1_sample - (cdac_en ? a2_dac * (bit_q ? vref_span : -vref_span) : 0.0);
    // A reset Cf2 starts phi2 from zero, so the SC stage passes its step alone to the comparator
    target     = (pass ? 0.0 : x2 * (1.0 + 1.0 / sc_gain) / (1.0 + loading / sc_gain)) + step / (1.0 + loading / sc_gain);
    sc_settled = 1.0 - $exp(-sc_time / sc_tau);
    x2         = (pass ? 0.0 : x2) + (target - (pass ? 0.0 : x2)) * sc_settled;
  end

  // Comparator at CLK rise, then the retiming latch and the R-DAC edge at the loop delay. The controls act through
  // the same driver as the bit, so they change at that edge too.
  always @(posedge clk) begin
    real now, edge_delay;
    logic next_bit;
    comp = (x2 + comp_offset) > 0.0;

    #(CAPTURE_NS);
    next_bit   = force_en ? force_bit : comp;
    edge_delay = loop_delay - CAPTURE_NS * 1.0e-9;
    if (next_bit != bit_q) edge_delay += (next_bit ? 0.5 : -0.5) * skew;
    if (wander > 0.0) edge_delay += wander * gaussian();
    if (edge_delay < 0.0) edge_delay = 0.0;
    #(edge_delay * 1.0e9);

    now = $realtime;
    ct_advance(now * 1.0e-9);
    bit_q  = next_bit;
    dout   = next_bit;
    in_on  = in_en;
    pre_on = pre;
    if (rdac_en) dac_level = next_bit ? vref_span : -vref_span;
    else dac_level = t_swap ? v_test : -v_test;
  end

endmodule
