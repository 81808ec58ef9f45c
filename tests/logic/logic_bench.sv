`timescale 1ps / 1ps

module logic_bench #(
    parameter int SLOTS = 8
) (
    input logic                   clk,
    input logic                   rst_n,
    input logic [3:0]             addr,
    input logic [7:0]             wdata,
    input logic                   we,
    input logic                   det,
    input logic                   slip,
    input logic [16*SLOTS+4:0]    fb_plan
);

  localparam int HIGH_PS = 2000;

  logic       fb = 1'b0;
  logic [7:0] rdata;
  logic       lock;
  logic       en;
  logic [2:0] band;
  logic       hold;
  logic       slip_clr;
  logic [1:0] icp;
  logic [2:0] p;
  logic [4:0] skew0, skew1, skew2, skew3;
  logic [4:0] duty0, duty1, duty2, duty3;
  logic [2:0] det_sel;
  logic       det_chop;

  // read once a clk period by the plant, in the order of plant.OUTPUTS
  logic [63:0] observed;
  assign observed = {en, hold, band, slip_clr, lock, det_sel, det_chop, skew0, skew1, skew2, skew3,
                     duty0, duty1, duty2, duty3, icp, p, rdata};

  // The plant writes a new plan at the start of every clk period: a toggle bit, the number
  // of fb rises and their offsets in ps. Each rise is a pulse of half a reference period,
  // which may end in the next period.
  always @(fb_plan) begin
    for (int k = 0; k < SLOTS; k++) begin
      if (k < fb_plan[16*SLOTS+:4]) begin
        fb <= #(fb_plan[16*k+:16]) 1'b1;
        fb <= #(fb_plan[16*k+:16] + HIGH_PS) 1'b0;
      end
    end
  end

  farq_logic core (.*);

endmodule
