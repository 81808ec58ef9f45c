module fb_gray (
    input  logic       fb,
    input  logic       rst_n,
    output logic [2:0] gray
);

  logic [2:0] count;
  logic [2:0] next;

  assign count = {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
  assign next  = count + 3'd1;

  // one bit changes per fb edge, so the clk domain never samples a torn value
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) gray <= 3'b000;
    else gray <= next ^ (next >> 1);
  end

endmodule
