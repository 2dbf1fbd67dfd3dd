// Nemtrak controller

module nemtrak_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       early,
  input  logic       late,

  input  logic [7:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  input  logic       test_en,
  input  logic [2:0] test_band,
  input  logic [2:0] test_code,
  input  logic [2:0] test_mult,

  output logic [6:0] band_t,
  output logic [2:0] nsel,
  output logic [6:0] dac_t,
  output logic       ring_en,
  output logic       div_en,
  output logic       div_hold,
  output logic       cp_en,
  output logic       gear,
  output logic       inj_en,
  output logic       preset,
  output logic       ref_lost,
  output logic       locked,
  output logic       cal_fail
);

  logic release_n, run, fb_run;
  logic lost_fb, lost_clk;
  logic [7:0] fb_count;
  logic window_clear, hit, held, steady, slipping, missed;
  logic enable, standby, restart, mult_written;
  logic band_override, code_override;
  logic [2:0] band_value, code_value, typical_band, band, code;
  logic [7:0] hold_cycles, settle_cycles, relock_cycles;
  logic [3:0] state;
  logic locked_q, cal_fail_q, lost_event;
  logic cp_request, inj_request;

  // Release resets in each domain
  nemtrak_reset_sync clk_reset (
    .clk      (clk),
    .clear_n  (rst_n),
    .release_n(release_n)
  );

  // Gate with rst_n itself, so the outputs are known before the first clock edge
  assign run = rst_n && release_n;

  nemtrak_reset_sync fb_reset (
    .clk      (fb),
    .clear_n  (release_n),
    .release_n(fb_run)
  );

  // Feedback domain
  nemtrak_fb_counter counter (
    .fb       (fb),
    .fb_run   (fb_run),
    .clk      (clk),
    .release_n(release_n),
    .count    (fb_count)
  );

  nemtrak_watchdog watchdog (
    .clk      (clk),
    .release_n(release_n),
    .fb       (fb),
    .fb_run   (fb_run),
    .lost_fb  (lost_fb),
    .lost_clk (lost_clk)
  );

  // Reference domain
  nemtrak_window window (
    .clk     (clk),
    .run     (run),
    .clear   (window_clear),
    .early   (early),
    .late    (late),
    .hit     (hit),
    .held    (held),
    .steady  (steady),
    .slipping(slipping),
    .missed  (missed)
  );

  nemtrak_regs regs (
    .clk          (clk),
    .run          (run),
    .test_en      (test_en),
    .test_mult    (test_mult),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_we       (reg_we),
    .reg_rdata    (reg_rdata),
    .state        (state),
    .locked       (locked),
    .cal_fail     (cal_fail_q),
    .ref_lost     (lost_clk),
    .lost_event   (lost_event),
    .band         (band),
    .code         (code),
    .enable       (enable),
    .standby      (standby),
    .restart      (restart),
    .mult_written (mult_written),
    .nsel         (nsel),
    .band_override(band_override),
    .band_value   (band_value),
    .code_override(code_override),
    .code_value   (code_value),
    .hold_cycles  (hold_cycles),
    .settle_cycles(settle_cycles),
    .relock_cycles(relock_cycles),
    .typical_band (typical_band)
  );

  nemtrak_sequencer sequencer (
    .clk          (clk),
    .run          (run),
    .test_en      (test_en),
    .test_band    (test_band),
    .test_code    (test_code),
    .enable       (enable),
    .standby      (standby),
    .restart      (restart),
    .mult_written (mult_written),
    .band_override(band_override),
    .band_value   (band_value),
    .code_override(code_override),
    .code_value   (code_value),
    .hold_cycles  (hold_cycles),
    .settle_cycles(settle_cycles),
    .relock_cycles(relock_cycles),
    .typical_band (typical_band),
    .fb_count     (fb_count),
    .hit          (hit),
    .held         (held),
    .steady       (steady),
    .slipping     (slipping),
    .missed       (missed),
    .ref_lost     (lost_clk),
    .window_clear (window_clear),
    .band         (band),
    .code         (code),
    .band_t       (band_t),
    .dac_t        (dac_t),
    .ring_en      (ring_en),
    .div_en       (div_en),
    .div_hold     (div_hold),
    .cp_en        (cp_request),
    .gear         (gear),
    .inj_en       (inj_request),
    .preset       (preset),
    .state        (state),
    .locked       (locked_q),
    .cal_fail     (cal_fail_q),
    .lost_event   (lost_event)
  );

  // Force the pump and injection off and drop locked while the reference is lost. The flags of
  // the reference domain hold their last value while its clock is stopped.
  assign ref_lost = run && lost_fb;
  assign cp_en    = cp_request && !ref_lost;
  assign inj_en   = inj_request && !ref_lost;

  assign locked   = run && locked_q && !lost_fb;
  assign cal_fail = run && cal_fail_q;

endmodule
