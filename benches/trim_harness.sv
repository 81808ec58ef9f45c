`timescale 1ps / 1ps

// the trim with the IP's code and select registers, for the long transistor transient
module trim_harness (
    input  logic clk,
    input  logic rst_n,
    input  logic det,
    output logic sel0,
    output logic sel1,
    output logic sel2,
    output logic chop,
    output logic s0_0,
    output logic s0_1,
    output logic s0_2,
    output logic s0_3,
    output logic s0_4,
    output logic s1_0,
    output logic s1_1,
    output logic s1_2,
    output logic s1_3,
    output logic s1_4,
    output logic s2_0,
    output logic s2_1,
    output logic s2_2,
    output logic s2_3,
    output logic s2_4,
    output logic s3_0,
    output logic s3_1,
    output logic s3_2,
    output logic s3_3,
    output logic s3_4,
    output logic d0_0,
    output logic d0_1,
    output logic d0_2,
    output logic d0_3,
    output logic d0_4,
    output logic d1_0,
    output logic d1_1,
    output logic d1_2,
    output logic d1_3,
    output logic d1_4,
    output logic d2_0,
    output logic d2_1,
    output logic d2_2,
    output logic d2_3,
    output logic d2_4,
    output logic d3_0,
    output logic d3_1,
    output logic d3_2,
    output logic d3_3,
    output logic d3_4,
    output logic done
);

  logic [3:0][4:0] skew;
  logic [3:0][4:0] duty;
  logic read_duty, code_load, code_duty;
  logic [1:0] read_index, code_index;
  logic [4:0] code_value;
  logic [2:0] det_sel;
  logic det_chop;
  logic [2:0] selected;
  logic chopped;

  trim u_trim (
      .clk, .rst_n, .locked(1'b1), .enable(1'b1), .det,
      .current(read_duty ? duty[read_index] : skew[read_index]),
      .read_duty, .read_index, .code_load, .code_duty, .code_index, .code_value,
      .det_sel, .det_chop, .done
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      skew     <= {4{5'd16}};
      duty     <= {4{5'd16}};
      selected <= 3'd0;
      chopped  <= 1'b0;
    end else begin
      selected <= det_sel;
      chopped  <= det_chop;
      if (code_load) begin
        if (code_duty) duty[code_index] <= code_value;
        else skew[code_index] <= code_value;
      end
    end
  end

  assign {sel2, sel1, sel0} = selected;
  assign chop = chopped;
  assign s0_0 = skew[0][0];
  assign d0_0 = duty[0][0];
  assign s0_1 = skew[0][1];
  assign d0_1 = duty[0][1];
  assign s0_2 = skew[0][2];
  assign d0_2 = duty[0][2];
  assign s0_3 = skew[0][3];
  assign d0_3 = duty[0][3];
  assign s0_4 = skew[0][4];
  assign d0_4 = duty[0][4];
  assign s1_0 = skew[1][0];
  assign d1_0 = duty[1][0];
  assign s1_1 = skew[1][1];
  assign d1_1 = duty[1][1];
  assign s1_2 = skew[1][2];
  assign d1_2 = duty[1][2];
  assign s1_3 = skew[1][3];
  assign d1_3 = duty[1][3];
  assign s1_4 = skew[1][4];
  assign d1_4 = duty[1][4];
  assign s2_0 = skew[2][0];
  assign d2_0 = duty[2][0];
  assign s2_1 = skew[2][1];
  assign d2_1 = duty[2][1];
  assign s2_2 = skew[2][2];
  assign d2_2 = duty[2][2];
  assign s2_3 = skew[2][3];
  assign d2_3 = duty[2][3];
  assign s2_4 = skew[2][4];
  assign d2_4 = duty[2][4];
  assign s3_0 = skew[3][0];
  assign d3_0 = duty[3][0];
  assign s3_1 = skew[3][1];
  assign d3_1 = duty[3][1];
  assign s3_2 = skew[3][2];
  assign d3_2 = duty[3][2];
  assign s3_3 = skew[3][3];
  assign d3_3 = duty[3][3];
  assign s3_4 = skew[3][4];
  assign d3_4 = duty[3][4];

endmodule
