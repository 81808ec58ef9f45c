module registers (
    input  logic       clk,
    input  logic       rst_n,

    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    input  logic       lock,
    input  logic       cal_fail,
    input  logic       slip_seen,
    input  logic       trim_done,
    input  logic [3:0] state_code,
    input  logic [9:0] count,
    input  logic       det,

    input  logic       band_load,
    input  logic [2:0] band_value,
    input  logic       code_load,
    input  logic       code_duty,
    input  logic [1:0] code_index,
    input  logic [4:0] code_value,
    input  logic       read_duty,
    input  logic [1:0] read_index,
    input  logic [2:0] trim_sel,
    input  logic       trim_chop,

    output logic       run,
    output logic       auto_recal,
    output logic       trim_en,
    output logic       force_band,
    output logic       force_trim,
    output logic       force_det,
    output logic [2:0] p,
    output logic [2:0] band,
    output logic [1:0] icp,
    output logic [3:0][4:0] skew,
    output logic [3:0][4:0] duty,
    output logic [4:0] current,
    output logic [2:0] det_sel,
    output logic       det_chop
);

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] RATIO = 4'h1;
  localparam logic [3:0] BAND = 4'h2;
  localparam logic [3:0] ICP = 4'h3;
  localparam logic [3:0] STATUS = 4'h4;
  localparam logic [3:0] COUNT_LOW = 4'h5;
  localparam logic [3:0] COUNT_HIGH = 4'h6;
  localparam logic [3:0] SKEW0 = 4'h7;
  localparam logic [3:0] DUTY0 = 4'hb;
  localparam logic [3:0] DETECTOR = 4'hf;
  localparam logic [4:0] MID = 5'd16;

  logic [7:0] control;
  logic [2:0] forced_sel;
  logic       forced_chop;
  logic [7:0] read_value;
  logic [7:0] count_low;
  logic [7:0] count_high;

  assign run        = control[0];
  assign auto_recal = control[1];
  assign trim_en    = control[2];
  assign force_band = control[3];
  assign force_trim = control[4];
  assign force_det  = control[5];

  assign current  = read_duty ? duty[read_index] : skew[read_index];

  assign count_low  = count[7:0];
  assign count_high = {6'd0, count[9:8]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      control     <= 8'b0000_0111;
      p           <= 3'd0;
      band        <= 3'd4;
      icp         <= 2'd1;
      forced_sel  <= 3'd0;
      forced_chop <= 1'b0;
      det_sel     <= 3'd0;
      det_chop    <= 1'b0;
      for (int k = 0; k < 4; k++) begin
        skew[k] <= MID;
        duty[k] <= MID;
      end
    end else begin
      // the detector select follows the trim or the forced value one clk later
      det_sel  <= force_det ? forced_sel : trim_sel;
      det_chop <= force_det ? forced_chop : trim_chop;

      // logic updates first, so a host write in the same cycle wins
      if (band_load && !force_band) band <= band_value;
      if (code_load && !force_trim) begin
        if (code_duty) duty[code_index] <= code_value;
        else skew[code_index] <= code_value;
      end

      if (we) begin
        case (addr)
          CONTROL: control <= wdata;
          RATIO:   p <= wdata[2:0];
          BAND:    band <= wdata[2:0];
          ICP:     icp <= wdata[1:0];
          DETECTOR: begin
            forced_sel  <= wdata[2:0];
            forced_chop <= wdata[3];
          end
          default: begin
            for (int k = 0; k < 4; k++) begin
              if (addr == SKEW0 + 4'(k)) skew[k] <= wdata[4:0];
              if (addr == DUTY0 + 4'(k)) duty[k] <= wdata[4:0];
            end
          end
        endcase
      end
    end
  end

  always_comb begin
    read_value = 8'd0;
    case (addr)
      CONTROL:    read_value = control;
      RATIO:      read_value = {5'd0, p};
      BAND:       read_value = {5'd0, band};
      ICP:        read_value = {6'd0, icp};
      STATUS:     read_value = {state_code, trim_done, slip_seen, cal_fail, lock};
      COUNT_LOW:  read_value = count_low;
      COUNT_HIGH: read_value = count_high;
      DETECTOR:   read_value = {3'd0, det, det_chop, det_sel};
      default: begin
        for (int k = 0; k < 4; k++) begin
          if (addr == SKEW0 + 4'(k)) read_value = {3'd0, skew[k]};
          if (addr == DUTY0 + 4'(k)) read_value = {3'd0, duty[k]};
        end
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rdata <= 8'd0;
    else rdata <= read_value;
  end

endmodule
