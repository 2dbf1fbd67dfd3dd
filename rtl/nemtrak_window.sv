// Lock-window judge

module nemtrak_window (
  input  logic clk,
  input  logic run,
  input  logic clear,
  input  logic early,
  input  logic late,
  output logic hit,
  output logic held,
  output logic steady,
  output logic slipping,
  output logic missed
);

  localparam logic [5:0] HELD_RUN = 6'd32;
  localparam logic [5:0] STEADY_RUN = 6'd4;
  localparam int SLIP_MISSES = 4;

  logic [5:0] streak;
  logic [15:0] history;

  assign hit = !early && !late;

  // Track the streak hit the window and the misses of the last 16 cycles
  always_ff @(posedge clk) begin
    if (!run || clear) begin
      streak  <= '0;
      history <= '0;
      missed  <= 1'b0;
    end else begin
      if (!hit)               streak <= '0;
      else if (streak != HELD_RUN) streak <= streak + 1'b1;
      history <= {history[14:0], !hit};
      missed  <= missed || !hit;
    end
  end

  assign held   = streak == HELD_RUN;
  assign steady = streak >= STEADY_RUN;

  // Count the recent misses
  always_comb begin
    int total;
    total = 0;
    for (int i = 0; i < 16; i++) total += int'(history[i]);
    slipping = total >= SLIP_MISSES;
  end

endmodule
