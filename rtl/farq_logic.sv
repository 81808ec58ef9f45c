module farq_logic (
    input  logic       clk,
    input  logic       rst_n,

    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic       lock,

    input  logic       fb,
    input  logic       det,
    input  logic       slip,

    output logic       en,
    output logic [2:0] band,
    output logic       hold,
    output logic       slip_clr,
    output logic [1:0] icp,
    output logic [2:0] p,
    output logic [4:0] skew0,
    output logic [4:0] skew1,
    output logic [4:0] skew2,
    output logic [4:0] skew3,
    output logic [4:0] duty0,
    output logic [4:0] duty1,
    output logic [4:0] duty2,
    output logic [4:0] duty3,
    output logic [2:0] det_sel,
    output logic       det_chop
);

  logic reset_n;
  logic [2:0] gray_fb;
  logic [2:0] gray;
  logic det_sync;
  logic slip_sync;

  logic window_start;
  logic window_settling_next;
  logic window_done;
  logic [9:0] window_count;

  logic run;
  logic auto_recal;
  logic trim_en;
  logic force_band;
  logic force_trim;
  logic force_det;

  logic band_load;
  logic [2:0] band_value;
  logic cal_fail;
  logic slip_seen;
  logic [3:0] state_code;

  logic read_duty;
  logic [1:0] read_index;
  logic code_load;
  logic code_duty;
  logic [1:0] code_index;
  logic [4:0] code_value;
  logic [4:0] current;
  logic [2:0] trim_sel;
  logic trim_chop;
  logic trim_done;

  logic [3:0][4:0] skew;
  logic [3:0][4:0] duty;

  reset_sync u_reset (
      .clk,
      .rst_n,
      .rst_n_sync(reset_n)
  );

  // feedback count: Gray counter on fb, read in the clk domain
  fb_gray u_gray (
      .fb,
      .rst_n,
      .gray(gray_fb)
  );

  sync2 #(.WIDTH(3)) u_gray_sync (
      .clk,
      .rst_n(reset_n),
      .d(gray_fb),
      .q(gray)
  );

  sync2 #(.WIDTH(2)) u_flag_sync (
      .clk,
      .rst_n(reset_n),
      .d({det, slip}),
      .q({det_sync, slip_sync})
  );

  fb_window u_window (
      .clk,
      .rst_n(reset_n),
      .gray,
      .start(window_start),
      .settling_next(window_settling_next),
      .done(window_done),
      .count(window_count)
  );

  sequencer u_sequencer (
      .clk,
      .rst_n(reset_n),
      .run,
      .auto_recal,
      .force_band,
      .band,
      .window_done,
      .window_settling_next,
      .window_count,
      .slip(slip_sync),
      .window_start,
      .band_load,
      .band_value,
      .en,
      .hold,
      .slip_clr,
      .lock,
      .cal_fail,
      .slip_seen,
      .state_code
  );

  trim u_trim (
      .clk,
      .rst_n(reset_n),
      .locked(lock),
      .enable(trim_en && !force_trim && !force_det),
      .det(det_sync),
      .current,
      .read_duty,
      .read_index,
      .code_load,
      .code_duty,
      .code_index,
      .code_value,
      .det_sel(trim_sel),
      .det_chop(trim_chop),
      .done(trim_done)
  );

  registers u_registers (
      .clk,
      .rst_n(reset_n),
      .addr,
      .wdata,
      .we,
      .rdata,
      .lock,
      .cal_fail,
      .slip_seen,
      .trim_done,
      .state_code,
      .count(window_count),
      .det(det_sync),
      .band_load,
      .band_value,
      .code_load,
      .code_duty,
      .code_index,
      .code_value,
      .read_duty,
      .read_index,
      .trim_sel,
      .trim_chop,
      .run,
      .auto_recal,
      .trim_en,
      .force_band,
      .force_trim,
      .force_det,
      .p,
      .band,
      .icp,
      .skew,
      .duty,
      .current,
      .det_sel,
      .det_chop
  );

  assign {skew3, skew2, skew1, skew0} = skew;
  assign {duty3, duty2, duty1, duty0} = duty;

endmodule
