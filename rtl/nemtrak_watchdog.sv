// Reference watchdog

module nemtrak_watchdog (
  input  logic clk,
  input  logic release_n,
  input  logic fb,
  input  logic fb_run,
  output logic lost_fb,
  output logic lost_clk
);

  localparam logic [3:0] LIMIT = 4'd8;

  logic ref_toggle;
  logic ref_toggle_fb;
  logic ref_toggle_last;
  logic ack_fb;
  logic [3:0] idle;
  logic toggled;

  // Toggle on every reference edge
  always_ff @(posedge clk or negedge release_n) begin
    if (!release_n) ref_toggle <= 1'b0;
    else            ref_toggle <= ~ref_toggle;
  end

  // Bring the toggle and the acknowledge into the fb domain
  nemtrak_sync toggle_sync (
    .clk    (fb),
    .clear_n(fb_run),
    .d      (ref_toggle),
    .q      (ref_toggle_fb)
  );

  nemtrak_sync ack_sync (
    .clk    (fb),
    .clear_n(fb_run),
    .d      (lost_clk),
    .q      (ack_fb)
  );

  assign toggled = ref_toggle_fb != ref_toggle_last;

  // Count fb cycles without a reference toggle
  always_ff @(posedge fb or negedge fb_run) begin
    if (!fb_run) begin
      ref_toggle_last <= 1'b0;
      idle            <= '0;
    end else begin
      ref_toggle_last <= ref_toggle_fb;
      if (toggled)            idle <= '0;
      else if (idle != LIMIT) idle <= idle + 1'b1;
    end
  end

  // Raise lost, and drop it only once the clk domain has seen it and the reference runs
  always_ff @(posedge fb or negedge fb_run) begin
    if (!fb_run)                                             lost_fb <= 1'b0;
    else if (!lost_fb && !ack_fb && !toggled && idle >= LIMIT - 1'b1) lost_fb <= 1'b1;
    else if (lost_fb && ack_fb && toggled)                   lost_fb <= 1'b0;
  end

  // Report lost in the clk domain, which also acknowledges it
  nemtrak_sync lost_sync (
    .clk    (clk),
    .clear_n(release_n),
    .d      (lost_fb),
    .q      (lost_clk)
  );

endmodule
