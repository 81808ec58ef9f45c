`timescale 1ns / 1ps

module reset_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic [3:0] addr;
  logic [7:0] wdata;
  logic we;
  logic fb;
  logic det;
  logic slip;

  logic [7:0] rdata;
  logic lock;
  logic en;
  logic [2:0] band;
  logic hold;
  logic slip_clr;
  logic [1:0] icp;
  logic [2:0] p;
  logic [4:0] skew0, skew1, skew2, skew3;
  logic [4:0] duty0, duty1, duty2, duty3;
  logic [2:0] det_sel;
  logic det_chop;

  localparam int BITS = 64;
  logic [BITS-1:0] outputs;
  logic [BITS-1:0] ever_unknown = '0;
  int checks = 0;
  bit fb_running = 1'b0;

  farq_logic dut (.*);

  assign outputs = {rdata, lock, en, band, hold, slip_clr, icp, p, skew0, skew1, skew2, skew3,
                    duty0, duty1, duty2, duty3, det_sel, det_chop};

  always #8 clk = ~clk;

  always begin
    if (fb_running) begin
      #2 fb = 1'b1;
      #2 fb = 1'b0;
    end else begin
      #1;
    end
  end

  task automatic check();
    for (int k = 0; k < BITS; k++) begin
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) ever_unknown[k] = 1'b1;
    end
    checks++;
  endtask

  // every input the analog side drives floats until reset is released
  initial begin
    rst_n = 1'b0;
    addr  = 4'd0;
    wdata = 8'd0;
    we    = 1'b0;
    fb    = 1'bz;
    det   = 1'bz;
    slip  = 1'bz;

    #1 check();
    repeat (4) @(negedge clk) check();

    rst_n = 1'b1;
    repeat (100) @(negedge clk) check();

    // analog outputs come up after release
    fb_running = 1'b1;
    det  = 1'b0;
    slip = 1'b0;
    repeat (400) @(negedge clk) check();

    for (int a = 0; a < 16; a++) begin
      addr = 4'(a);
      repeat (2) @(negedge clk) check();
    end

    // reset again in the middle of the band search
    addr = 4'd4;
    #3 rst_n = 1'b0;
    #1 check();
    repeat (4) @(negedge clk) check();
    rst_n = 1'b1;
    repeat (50) @(negedge clk) check();

    for (int k = 0; k < BITS; k++) begin
      if (ever_unknown[k]) $display("unknown output bit %0d", k);
    end
    $display("reset_checks = %0d", checks);
    $display("reset_unknown_bits = %0d", $countones(ever_unknown));
    $finish;
  end

endmodule
