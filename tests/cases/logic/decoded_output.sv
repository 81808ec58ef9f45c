// planted case for the output register check: done is decoded from the count
module decoded_output (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic [1:0] count,
    output logic       done,
    output logic       spare,
    output logic       echo
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count <= 2'd0;
    else if (start || count != 2'd0) count <= count + 2'd1;
  end

  assign done  = count == 2'd3;
  assign spare = 1'b0;
  assign echo  = start;

endmodule

// the same counter with done from its own flip-flop
module registered_output (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic [1:0] count,
    output logic       done,
    output logic       spare
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= 2'd0;
      done  <= 1'b0;
    end else begin
      if (start || count != 2'd0) count <= count + 2'd1;
      done <= count == 2'd2 && (start || count != 2'd0);
    end
  end

  assign spare = 1'b1;

endmodule
