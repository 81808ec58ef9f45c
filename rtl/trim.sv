module trim #(
    parameter int FIRST_WAIT = 64,
    parameter int NEXT_WAIT  = 32,
    parameter int PASSES     = 6
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       locked,
    input  logic       enable,
    input  logic       det,
    input  logic [4:0] current,

    output logic       read_duty,
    output logic [1:0] read_index,
    output logic       code_load,
    output logic       code_duty,
    output logic [1:0] code_index,
    output logic [4:0] code_value,
    output logic [2:0] det_sel,
    output logic       det_chop,
    output logic       done
);

  localparam logic [6:0] LONG = 7'(FIRST_WAIT);
  localparam logic [6:0] SHORT = 7'(NEXT_WAIT);
  localparam logic [2:0] LAST_PASS = 3'(PASSES - 1);
  localparam logic [4:0] MID = 5'b10000;

  typedef enum logic [1:0] {
    IDLE   = 2'd0,
    SETUP  = 2'd1,
    SEARCH = 2'd2
  } state_t;

  state_t state;
  logic duty_phase;
  logic [1:0] index;
  logic chop;
  logic [2:0] bit_index;
  logic [4:0] code;
  logic [4:0] first;
  logic [4:0] saved;
  logic [2:0] pass;
  logic moved;
  logic [6:0] timer;

  logic [4:0] decided;
  logic [4:0] tried;
  logic [6:0] sum;
  logic [5:0] half;
  logic [4:0] middle;

  // det high means the output is late or its duty above half, in both chop
  // states, and it rises with the code. A search ends on the last code read
  // low, so each flip code is one above it.
  always_comb begin
    tried   = 5'b00001 << bit_index;
    decided = det ? code & ~tried : code;
    sum     = {2'b0, first} + {2'b0, decided} + 7'd2;
  end

  assign half   = 6'(sum >> 1);
  assign middle = half > 6'd31 ? 5'd31 : half[4:0];

  assign read_duty  = duty_phase;
  assign read_index = index;
  assign det_sel    = {!duty_phase, index};
  assign det_chop   = chop;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      done       <= 1'b0;
      duty_phase <= 1'b1;
      index      <= 2'd0;
      chop       <= 1'b0;
      bit_index  <= 3'd4;
      code       <= MID;
      first      <= MID;
      saved      <= MID;
      pass       <= 3'd0;
      moved      <= 1'b0;
      timer      <= 7'd0;
      code_load  <= 1'b0;
      code_value <= MID;
      code_duty  <= 1'b1;
      code_index <= 2'd0;
    end else begin
      // a load names the output that was selected when it was issued
      code_load  <= 1'b0;
      code_duty  <= duty_phase;
      code_index <= index;
      if (!locked) done <= 1'b0;

      if (state != IDLE && (!locked || !enable)) begin
        // abandoned: the output under search gets its code back
        state <= IDLE;
        if (state == SEARCH) begin
          code_load  <= 1'b1;
          code_value <= saved;
        end
      end else begin
        case (state)
          IDLE: begin
            if (locked && enable && !done) begin
              state      <= SETUP;
              duty_phase <= 1'b1;
              index      <= 2'd0;
              pass       <= 3'd0;
              moved      <= 1'b0;
            end
          end

          SETUP: begin
            state      <= SEARCH;
            saved      <= current;
            chop       <= 1'b0;
            bit_index  <= 3'd4;
            code       <= MID;
            code_load  <= 1'b1;
            code_value <= MID;
            timer      <= LONG;
          end

          SEARCH: begin
            if (timer != 7'd0) begin
              timer <= timer - 1'b1;
            end else if (bit_index != 3'd0) begin
              bit_index  <= bit_index - 3'd1;
              code       <= decided | (tried >> 1);
              code_load  <= 1'b1;
              code_value <= decided | (tried >> 1);
              timer      <= SHORT;
            end else if (!chop) begin
              first      <= decided;
              chop       <= 1'b1;
              bit_index  <= 3'd4;
              code       <= MID;
              code_load  <= 1'b1;
              code_value <= MID;
              timer      <= LONG;
            end else begin
              // midpoint of the two flip codes, so the detector offset cancels
              code_load  <= 1'b1;
              code_value <= middle;
              chop       <= 1'b0;
              state      <= SETUP;
              if (!duty_phase && middle != saved) moved <= 1'b1;

              if (duty_phase && index != 2'd3) begin
                index <= index + 2'd1;
              end else if (duty_phase) begin
                duty_phase <= 1'b0;
                index      <= 2'd1;
              end else if (index != 2'd3) begin
                index <= index + 2'd1;
              end else if ((moved || middle != saved) && pass != LAST_PASS) begin
                index <= 2'd1;
                pass  <= pass + 3'd1;
                moved <= 1'b0;
              end else begin
                state <= IDLE;
                done  <= 1'b1;
              end
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
