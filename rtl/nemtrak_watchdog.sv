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

  logic [2:0] ref_binary;
  logic [2:0] ref_count;
  logic [2:0] ref_count_fb;
  logic [2:0] ref_count_last;
  logic ack_fb;
  logic [3:0] idle;
  logic toggled;

  // Count reference edges in Gray code
  // A lone toggle flop looks still to an fb near half the reference, as in a slow band, so the
  // fb domain watches a count that wraps only after eight reference edges.
  always_ff @(posedge clk or negedge release_n) begin
    if (!release_n) begin
      ref_binary <= '0;
      ref_count  <= '0;
    end else begin
      ref_binary <= ref_binary + 3'd1;
      ref_count  <= (ref_binary + 3'd1) ^ ((ref_binary + 3'd1) >> 1);
    end
  end

  // Bring the count and the acknowledge into the fb domain
  nemtrak_sync #(.WIDTH(3)) count_sync (
    .clk    (fb),
    .clear_n(fb_run),
    .d      (ref_count),
    .q      (ref_count_fb)
  );

  nemtrak_sync ack_sync (
    .clk    (fb),
    .clear_n(fb_run),
    .d      (lost_clk),
    .q      (ack_fb)
  );

  assign toggled = ref_count_fb != ref_count_last;

  // Count fb cycles without a reference edge
  always_ff @(posedge fb or negedge fb_run) begin
    if (!fb_run) begin
      ref_count_last <= '0;
      idle           <= '0;
    end else begin
      ref_count_last <= ref_count_fb;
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
