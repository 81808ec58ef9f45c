module fb_window #(
    parameter int SETTLE = 8,
    parameter int LENGTH = 128
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] gray,
    input  logic       start,
    output logic       settling_next,
    output logic       done,
    output logic [9:0] count
);

  localparam int TIMER_BITS = $clog2(SETTLE + LENGTH + 1);
  localparam logic [TIMER_BITS-1:0] COUNT_FROM = TIMER_BITS'(LENGTH);
  localparam logic [TIMER_BITS-1:0] TOTAL = TIMER_BITS'(SETTLE + LENGTH);

  logic [2:0] binary;
  logic [2:0] previous;
  logic [2:0] delta;
  logic [TIMER_BITS-1:0] timer;
  logic [9:0] total;

  assign binary = {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
  assign delta  = binary - previous;

  assign settling_next = start || timer > COUNT_FROM + 1'b1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= 3'd0;
      timer    <= '0;
      total    <= 10'd0;
      count    <= 10'd0;
      done     <= 1'b0;
    end else begin
      previous <= binary;
      done     <= 1'b0;

      if (start) begin
        timer <= TOTAL;
        total <= 10'd0;
      end else if (timer != '0) begin
        timer <= timer - 1'b1;
        if (timer <= COUNT_FROM) begin
          // saturate rather than wrap on a runaway oscillator
          if (total > 10'd1016) total <= 10'd1023;
          else total <= total + {7'd0, delta};
        end
        if (timer == 1) begin
          done  <= 1'b1;
          count <= (total > 10'd1016) ? 10'd1023 : total + {7'd0, delta};
        end
      end
    end
  end

endmodule
