// Nemtrak controller constants

package nemtrak_pkg;

  // Register defaults
  localparam logic [2:0] DEFAULT_NSEL = 3'd4;
  localparam logic [14:0] DEFAULT_BANDS = {3'd2, 3'd3, 3'd3, 3'd4, 3'd5};
  localparam logic [2:0] TOP_CODE = 3'd7;

  // Clamp the test entry's divide select to N = 16
  function automatic logic [2:0] clamp_nsel(input logic [2:0] value);
    clamp_nsel = (value > 3'd4) ? 3'd4 : value;
  endfunction

  // Start the search two bands slower than the typical band
  function automatic logic [2:0] start_band(input logic [2:0] typical);
    start_band = (typical > 3'd5) ? 3'd7 : typical + 3'd2;
  endfunction

  function automatic logic [6:0] thermometer(input logic [2:0] value);
    logic [6:0] bits;
    for (int i = 0; i < 7; i++) bits[i] = (i < 32'(value));
    thermometer = bits;
  endfunction

endpackage
