// Reset release synchroniser

module nemtrak_reset_sync (
  input  logic clk,
  input  logic clear_n,
  output logic release_n
);

  logic [1:0] stages;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) stages <= 2'b00;
    else          stages <= {stages[0], 1'b1};
  end

  assign release_n = stages[1];

endmodule
