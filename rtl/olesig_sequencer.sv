// Sequencer of the Olesig modulator.
// After reset, or after any later change of MODE, it holds both integrators at zero, for 32 cycles before run mode
// and 64 before either test. In run mode it then closes the loop. The RC test precharges y1 to +V_TEST, ramps it back
// with a forced DAC bit and counts cycles until the comparator trips, then repeats with the other polarity and counts
// on, so the count ends as the sum of both ramps. A count that reaches 255 ends the test as a time-out. The impulse
// test forces a single DAC cycle and leaves the loop open. The comparator is read on the falling clock edge, when its
// SR latch has settled, and used on the next rising edge.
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

  localparam logic [1:0] MODE_RUN     = 2'b00;
  localparam logic [1:0] MODE_RC_TEST = 2'b01;
  localparam logic [1:0] MODE_IMPULSE = 2'b10;

  localparam int HOLD_CYCLES = 64;
  // Run mode needs only y1 near zero, and 32 cycles are 3.2 time constants of R_pre C_int at the high-RC corner
  localparam int RUN_HOLD_CYCLES = 32;

  typedef enum logic [2:0] {
    HOLD,
    RUN,
    RAMP,
    PULSE,
    OBSERVE,
    FINISH
  } state_t;

  typedef struct packed {
    logic in_en;
    logic pre;
    logic rdac_en;
    logic t_swap;
    logic cdac_en;
    logic res_en;
    logic pass;
    logic force_en;
    logic force_bit;
  } controls_t;

  state_t     state, state_next;
  logic [1:0] mode_q;
  logic [5:0] timer, timer_next;
  logic       polarity, polarity_next;
  logic [7:0] total, total_next;
  logic       done_next;
  logic       comp_q;
  logic       started;
  controls_t  controls, controls_next;

  // Comparator capture on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) comp_q <= 1'b0;
    else        comp_q <= comp;
  end

  // Control levels of each state
  function automatic controls_t decode(state_t s, logic second);
    controls_t c;
    c.in_en     = 1'b0;
    c.pre       = 1'b1;
    c.rdac_en   = 1'b0;
    c.t_swap    = second;
    c.cdac_en   = 1'b0;
    c.res_en    = 1'b0;
    c.pass      = 1'b1;
    c.force_en  = 1'b1;
    c.force_bit = 1'b0;
    case (s)
      RUN: begin
        c.in_en    = 1'b1;
        c.pre      = 1'b0;
        c.rdac_en  = 1'b1;
        c.t_swap   = 1'b0;
        c.cdac_en  = 1'b1;
        c.res_en   = 1'b1;
        c.pass     = 1'b0;
        c.force_en = 1'b0;
      end
      RAMP: begin
        c.pre       = 1'b0;
        c.rdac_en   = 1'b1;
        c.force_en  = 1'b1;
        c.force_bit = ~second;
      end
      PULSE: begin
        c.pre       = 1'b0;
        c.rdac_en   = 1'b1;
        c.t_swap    = 1'b0;
        c.cdac_en   = 1'b1;
        c.res_en    = 1'b1;
        c.pass      = 1'b0;
        c.force_en  = 1'b1;
        c.force_bit = 1'b1;
      end
      OBSERVE: begin
        c.pre      = 1'b0;
        c.t_swap   = 1'b0;
        c.res_en   = 1'b1;
        c.pass     = 1'b0;
        c.force_en = 1'b0;
      end
      FINISH: c.t_swap = 1'b0;
      default: ;
    endcase
    return c;
  endfunction

  // Next state
  always_comb begin
    state_next    = state;
    timer_next    = timer;
    polarity_next = polarity;
    total_next    = total;
    done_next     = done;

    // The first edge after reset only takes MODE, so run mode leaves the hold at the 32nd edge and the tests at the 64th
    if (started && mode != mode_q) begin
      state_next    = HOLD;
      timer_next    = '0;
      polarity_next = 1'b0;
      total_next    = '0;
      done_next     = 1'b0;
    end else begin
      case (state)
        HOLD: begin
          timer_next = timer + 6'd1;
          if (mode == MODE_RUN && timer == 6'(RUN_HOLD_CYCLES - 1)) begin
            state_next = RUN;
          end else if (timer == 6'(HOLD_CYCLES - 1)) begin
            case (mode)
              MODE_RC_TEST: state_next = RAMP;
              MODE_IMPULSE: state_next = PULSE;
              default: ;
            endcase
          end
        end

        // The first ramp runs down from +V_TEST until the comparator reads 0, the second up until it reads 1
        RAMP: begin
          if (comp_q == polarity) begin
            if (!polarity) begin
              polarity_next = 1'b1;
              state_next    = HOLD;
            end else begin
              done_next  = 1'b1;
              state_next = FINISH;
            end
          end else if (total == 8'hff) begin
            done_next  = 1'b1;
            state_next = FINISH;
          end else begin
            total_next = total + 8'd1;
          end
        end

        PULSE: state_next = OBSERVE;

        default: ;
      endcase
    end

    controls_next = decode(state_next, polarity_next);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= HOLD;
      started  <= 1'b0;
      mode_q   <= MODE_RUN;
      timer    <= '0;
      polarity <= 1'b0;
      total    <= '0;
      done     <= 1'b0;
      controls <= decode(HOLD, 1'b0);
    end else begin
      state    <= state_next;
      started  <= 1'b1;
      mode_q   <= mode;
      timer    <= timer_next;
      polarity <= polarity_next;
      total    <= total_next;
      done     <= done_next;
      controls <= controls_next;
    end
  end

  // COUNT reads zero until DONE, so that its pins stay still during the ramps
  assign count = done ? total : '0;

  assign in_en     = controls.in_en;
  assign pre       = controls.pre;
  assign rdac_en   = controls.rdac_en;
  assign t_swap    = controls.t_swap;
  assign cdac_en   = controls.cdac_en;
  assign res_en    = controls.res_en;
  assign pass      = controls.pass;
  assign force_en  = controls.force_en;
  assign force_bit = controls.force_bit;

endmodule
