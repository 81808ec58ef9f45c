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
    input  logic       window_settling,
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
  assign lock       = state == LOCKED;
  assign en         = state != OFF;

  // Hold covers every band change: a new band is loaded while hold is high and
  // stays under hold for BAND_CYCLES before release. Dropping hold opens the
  // vdd/2 switch and the pump at once; the PFD leaves reset by itself on the
  // next reference edge, so the logic drives hold alone.
  assign hold = state == OFF || state == START || state == SEARCH || state == REHOLD
                || (state == RELEASE && timer > HOLD_UNTIL);

  assign slip_clr = hold || window_settling;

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
    end else begin
      window_start <= 1'b0;
      band_load    <= 1'b0;
      if (timer != 7'd0) timer <= timer - 1'b1;

      if (!run) begin
        state    <= OFF;
        cal_fail <= 1'b0;
      end else begin
        case (state)
          OFF: begin
            state           <= START;
            timer           <= START_TIME;
            tried_alternate <= 1'b0;
            has_alternate   <= 1'b0;
          end

          START: begin
            if (timer == 7'd0) begin
              if (force_band) begin
                nearer        <= band;
                has_alternate <= 1'b0;
                state         <= RELEASE;
                timer         <= RELEASE_TIME;
              end else begin
                state        <= SEARCH;
                step         <= 2'd0;
                trial        <= 3'd4;
                band_load    <= 1'b1;
                band_value   <= 3'd4;
                window_start <= 1'b1;
              end
            end
          end

          // three binary steps, then the neighbour across the target
          SEARCH: begin
            if (window_done) begin
              slip_seen <= 1'b0;
              if (step != 2'd3) begin
                if (step == 2'd2) begin
                  trial_distance <= distance;
                  measured       <= trial;
                  if (below && trial != 3'd7) begin
                    trial <= trial + 3'd1;
                    step  <= 2'd3;
                    band_load    <= 1'b1;
                    band_value   <= trial + 3'd1;
                    window_start <= 1'b1;
                  end else if (!below && trial != 3'd0) begin
                    trial <= trial - 3'd1;
                    step  <= 2'd3;
                    band_load    <= 1'b1;
                    band_value   <= trial - 3'd1;
                    window_start <= 1'b1;
                  end else begin
                    nearer        <= trial;
                    has_alternate <= 1'b0;
                    state         <= RELEASE;
                    timer         <= RELEASE_TIME;
                  end
                end else begin
                  trial        <= next_trial(trial, step, below);
                  step         <= step + 2'd1;
                  band_load    <= 1'b1;
                  band_value   <= next_trial(trial, step, below);
                  window_start <= 1'b1;
                end
              end else begin
                // keep the band whose count lies nearer 512, the earlier one on a tie
                has_alternate <= 1'b1;
                state         <= RELEASE;
                timer         <= RELEASE_TIME;
                band_load     <= 1'b1;
                if (distance < trial_distance) begin
                  nearer     <= trial;
                  alternate  <= measured;
                  band_value <= trial;
                end else begin
                  nearer     <= measured;
                  alternate  <= trial;
                  band_value <= measured;
                end
              end
            end
          end

          RELEASE: begin
            if (timer == 7'd0) begin
              state        <= ACQUIRE;
              windows      <= 4'd0;
              good_before  <= 1'b0;
              slip_before  <= 1'b0;
              window_start <= 1'b1;
            end
          end

          ACQUIRE: begin
            if (window_done) begin
              slip_seen   <= slip;
              good_before <= good;
              slip_before <= slip;
              if (good && good_before) begin
                state        <= LOCKED;
                window_start <= 1'b1;
              end else if (windows == WINDOWS - 4'd1) begin
                state <= REHOLD;
                timer <= START_TIME;
                band_load <= !force_band;
                if (has_alternate && !tried_alternate) begin
                  tried_alternate <= 1'b1;
                  band_value      <= alternate;
                  after_hold      <= RELEASE;
                end else begin
                  cal_fail   <= 1'b1;
                  band_value <= nearer;
                  after_hold <= FAIL;
                end
              end else begin
                windows      <= windows + 4'd1;
                window_start <= 1'b1;
              end
            end
          end

          LOCKED: begin
            if (window_done) begin
              slip_seen   <= slip;
              slip_before <= slip;
              if (lost) begin
                if (auto_recal && !force_band) begin
                  state           <= START;
                  timer           <= START_TIME;
                  tried_alternate <= 1'b0;
                  has_alternate   <= 1'b0;
                end else begin
                  // retry at the same band once, then fail
                  state           <= ACQUIRE;
                  nearer          <= band;
                  tried_alternate <= 1'b1;
                  windows         <= 4'd0;
                  good_before     <= 1'b0;
                  window_start    <= 1'b1;
                end
              end else begin
                window_start <= 1'b1;
              end
            end
          end

          REHOLD: begin
            if (timer == 7'd0) begin
              state <= after_hold;
              if (after_hold == RELEASE) timer <= RELEASE_TIME;
            end
          end

          FAIL: begin
          end

          default: state <= OFF;
        endcase
      end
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
