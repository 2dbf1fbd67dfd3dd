// Feedback edge counter

module nemtrak_fb_counter #(
  parameter int WIDTH = 8
) (
  input  logic             fb,
  input  logic             fb_run,
  input  logic             clk,
  input  logic             release_n,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_clk;
  logic [WIDTH-1:0] binary_next;

  assign binary_next = binary + 1'b1;

  // Count in the fb domain, one gray bit changing an edge
  always_ff @(posedge fb or negedge fb_run) begin
    if (!fb_run) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // Cross into the clk domain
  nemtrak_sync #(.WIDTH(WIDTH)) gray_sync (
    .clk    (clk),
    .clear_n(release_n),
    .d      (gray),
    .q      (gray_clk)
  );

  // Convert back to binary
  function automatic logic [WIDTH-1:0] binary_of(input logic [WIDTH-1:0] code);
    logic [WIDTH-1:0] value;
    for (int i = 0; i < WIDTH; i++) value[i] = ^(code >> i);
    binary_of = value;
  endfunction

  assign count = binary_of(gray_clk);

endmodule
