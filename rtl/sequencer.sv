module sequencer #(
    parameter int START_CYCLES   = 64,
    parameter int RELEASE_CYCLES = 80,
    parameter int BAND_CYCLES    = 16,
    parameter int TIMEOUT        = 8
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       run,
    input  logic       auto_recal,
    input  logic       force_band,
    input  logic [2:0] band,

    input  logic       window_done,
    input  logic       window_settling_next,
    input  logic [9:0] window_count,
    input  logic       slip,

    output logic       window_start,
    output logic       band_load,
    output logic [2:0] band_value,
    output logic       en,
    output logic       hold,
    output logic       slip_clr,
    output logic       lock,
    output logic       cal_fail,
    output logic       slip_seen,
    output logic [3:0] state_code
);

  typedef enum logic [3:0] {
    OFF     = 4'd0,
    START   = 4'd1,
    SEARCH  = 4'd2,
    RELEASE = 4'd3,
    ACQUIRE = 4'd4,
    LOCKED  = 4'd5,
    REHOLD  = 4'd6,
    FAIL    = 4'd7
  } state_t;

  localparam logic [9:0] TARGET = 10'd512;
  localparam logic [6:0] START_TIME = 7'(START_CYCLES);
  localparam logic [6:0] RELEASE_TIME = 7'(RELEASE_CYCLES);
  localparam logic [6:0] HOLD_UNTIL = 7'(RELEASE_CYCLES - BAND_CYCLES);
  localparam logic [3:0] WINDOWS = 4'(TIMEOUT);

  state_t state;
  state_t after_hold;
  logic [6:0] timer;
  logic [1:0] step;
  logic [2:0] trial;
  logic [9:0] trial_distance;
  logic [2:0] measured;
  logic [2:0] nearer;
  logic [2:0] alternate;
  logic has_alternate;
  logic tried_alternate;
  logic [3:0] windows;
  logic good_before;
  logic slip_before;

  state_t state_next;
  state_t after_hold_next;
  logic [6:0] timer_next;
  logic [1:0] step_next;
  logic [2:0] trial_next;
  logic [9:0] trial_distance_next;
  logic [2:0] measured_next;
  logic [2:0] nearer_next;
  logic [2:0] alternate_next;
  logic has_alternate_next;
  logic tried_alternate_next;
  logic [3:0] windows_next;
  logic good_before_next;
  logic slip_before_next;
  logic cal_fail_next;
  logic slip_seen_next;
  logic window_start_next;
  logic band_load_next;
  logic [2:0] band_value_next;
  logic en_next;
  logic hold_next;
  logic lock_next;

  logic [9:0] distance;
  logic below;
  logic good;
  logic lost;

  // distance of the count from 512, and its side
  always_comb begin
    below    = window_count < TARGET;
    distance = below ? TARGET - window_count : window_count - TARGET;
    good     = distance <= 10'd1 && !slip;
    lost     = distance > 10'd2 || (slip && slip_before);
  end

  assign state_code = state;

  // next state
  always_comb begin
    state_next           = state;
    after_hold_next      = after_hold;
    timer_next           = timer;
    step_next            = step;
    trial_next           = trial;
    trial_distance_next  = trial_distance;
    measured_next        = measured;
    nearer_next          = nearer;
    alternate_next       = alternate;
    has_alternate_next   = has_alternate;
    tried_alternate_next = tried_alternate;
    windows_next         = windows;
    good_before_next     = good_before;
    slip_before_next     = slip_before;
    cal_fail_next        = cal_fail;
    slip_seen_next       = slip_seen;
    band_value_next      = band_value;
    window_start_next    = 1'b0;
    band_load_next       = 1'b0;
    if (timer != 7'd0) timer_next = timer - 1'b1;

    if (!run) begin
      state_next    = OFF;
      cal_fail_next = 1'b0;
    end else begin
      case (state)
        OFF: begin
          state_next           = START;
          timer_next           = START_TIME;
          tried_alternate_next = 1'b0;
          has_alternate_next   = 1'b0;
        end

        START: begin
          if (timer == 7'd0) begin
            if (force_band) begin
              nearer_next        = band;
              has_alternate_next = 1'b0;
              state_next         = RELEASE;
              timer_next         = RELEASE_TIME;
            end else begin
              state_next        = SEARCH;
              step_next         = 2'd0;
              trial_next        = 3'd4;
              band_load_next    = 1'b1;
              band_value_next   = 3'd4;
              window_start_next = 1'b1;
            end
          end
        end

        // three binary steps, then the neighbour across the target
        SEARCH: begin
          if (window_done) begin
            slip_seen_next = 1'b0;
            if (step != 2'd3) begin
              if (step == 2'd2) begin
                trial_distance_next = distance;
                measured_next       = trial;
                if (below && trial != 3'd7) begin
                  trial_next = trial + 3'd1;
                  step_next  = 2'd3;
                  band_load_next    = 1'b1;
                  band_value_next   = trial + 3'd1;
                  window_start_next = 1'b1;
                end else if (!below && trial != 3'd0) begin
                  trial_next = trial - 3'd1;
                  step_next  = 2'd3;
                  band_load_next    = 1'b1;
                  band_value_next   = trial - 3'd1;
                  window_start_next = 1'b1;
                end else begin
                  nearer_next        = trial;
                  has_alternate_next = 1'b0;
                  state_next         = RELEASE;
                  timer_next         = RELEASE_TIME;
                end
              end else begin
                trial_next        = next_trial(trial, step, below);
                step_next         = step + 2'd1;
                band_load_next    = 1'b1;
                band_value_next   = next_trial(trial, step, below);
                window_start_next = 1'b1;
              end
            end else begin
              // keep the band whose count lies nearer 512, the earlier one on a tie
              has_alternate_next = 1'b1;
              state_next         = RELEASE;
              timer_next         = RELEASE_TIME;
              band_load_next     = 1'b1;
              if (distance < trial_distance) begin
                nearer_next     = trial;
                alternate_next  = measured;
                band_value_next = trial;
              end else begin
                nearer_next     = measured;
                alternate_next  = trial;
                band_value_next = measured;
              end
            end
          end
        end

        RELEASE: begin
          if (timer == 7'd0) begin
            state_next        = ACQUIRE;
            windows_next      = 4'd0;
            good_before_next  = 1'b0;
            slip_before_next  = 1'b0;
            window_start_next = 1'b1;
          end
        end

        ACQUIRE: begin
          if (window_done) begin
            slip_seen_next   = slip;
            good_before_next = good;
            slip_before_next = slip;
            if (good && good_before) begin
              state_next        = LOCKED;
              window_start_next = 1'b1;
            end else if (windows == WINDOWS - 4'd1) begin
              state_next = REHOLD;
              timer_next = START_TIME;
              band_load_next = !force_band;
              if (has_alternate && !tried_alternate) begin
                tried_alternate_next = 1'b1;
                band_value_next      = alternate;
                after_hold_next      = RELEASE;
              end else begin
                cal_fail_next   = 1'b1;
                band_value_next = nearer;
                after_hold_next = FAIL;
              end
            end else begin
              windows_next      = windows + 4'd1;
              window_start_next = 1'b1;
            end
          end
        end

        LOCKED: begin
          if (window_done) begin
            slip_seen_next   = slip;
            slip_before_next = slip;
            if (lost) begin
              if (auto_recal && !force_band) begin
                state_next           = START;
                timer_next           = START_TIME;
                tried_alternate_next = 1'b0;
                has_alternate_next   = 1'b0;
              end else begin
                // retry at the same band once, then fail
                state_next           = ACQUIRE;
                nearer_next          = band;
                tried_alternate_next = 1'b1;
                windows_next         = 4'd0;
                good_before_next     = 1'b0;
                window_start_next    = 1'b1;
              end
            end else begin
              window_start_next = 1'b1;
            end
          end
        end

        REHOLD: begin
          if (timer == 7'd0) begin
            state_next = after_hold;
            if (after_hold == RELEASE) timer_next = RELEASE_TIME;
          end
        end

        FAIL: begin
        end

        default: state_next = OFF;
      endcase
    end
  end

  // The controls are decoded from the next state into their own flops, so they
  // change on the clk edge that changes the state and cannot glitch. hold covers
  // every band change: a new band is loaded under hold and stays under it for
  // BAND_CYCLES before release. Dropping hold opens the vdd/2 switch and the pump
  // at once, and the PFD leaves reset by itself on the next reference edge.
  assign en_next   = state_next != OFF;
  assign lock_next = state_next == LOCKED;
  assign hold_next = state_next == OFF || state_next == START || state_next == SEARCH
                     || state_next == REHOLD
                     || (state_next == RELEASE && timer_next > HOLD_UNTIL);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= OFF;
      after_hold      <= RELEASE;
      timer           <= 7'd0;
      step            <= 2'd0;
      trial           <= 3'd4;
      trial_distance  <= 10'd0;
      measured        <= 3'd4;
      nearer          <= 3'd4;
      alternate       <= 3'd4;
      has_alternate   <= 1'b0;
      tried_alternate <= 1'b0;
      windows         <= 4'd0;
      good_before     <= 1'b0;
      slip_before     <= 1'b0;
      cal_fail        <= 1'b0;
      slip_seen       <= 1'b0;
      window_start    <= 1'b0;
      band_load       <= 1'b0;
      band_value      <= 3'd4;
      en              <= 1'b0;
      hold            <= 1'b1;
      slip_clr        <= 1'b1;
      lock            <= 1'b0;
    end else begin
      state           <= state_next;
      after_hold      <= after_hold_next;
      timer           <= timer_next;
      step            <= step_next;
      trial           <= trial_next;
      trial_distance  <= trial_distance_next;
      measured        <= measured_next;
      nearer          <= nearer_next;
      alternate       <= alternate_next;
      has_alternate   <= has_alternate_next;
      tried_alternate <= tried_alternate_next;
      windows         <= windows_next;
      good_before     <= good_before_next;
      slip_before     <= slip_before_next;
      cal_fail        <= cal_fail_next;
      slip_seen       <= slip_seen_next;
      window_start    <= window_start_next;
      band_load       <= band_load_next;
      band_value      <= band_value_next;
      en              <= en_next;
      hold            <= hold_next;
      slip_clr        <= hold_next || window_settling_next;
      lock            <= lock_next;
    end
  end

  // band for the next binary step: keep or drop the bit just tried, try the next
  function automatic logic [2:0] next_trial(input logic [2:0] current, input logic [1:0] index,
                                            input logic slow);
    logic [2:0] tried;
    logic [2:0] result;
    tried  = 3'b100 >> index;
    result = slow ? current : current & ~tried;
    return result | (tried >> 1);
  endfunction

endmodule
