// Controller for the loop bench's d_cosim

`timescale 1ps/1ps

// Pass every pin through one input and one output vector, because d_cosim maps pins by
// position, MSB first. Keep each vector within 32 bits: a wider port hangs ngspice 45's Icarus
// shim at time zero. The register port is tied to STATUS, whose state and lost bits go out.
module ctrl_cosim (
  input  logic [14:0] pins_in,
  output logic [31:0] pins_out
);

  wire [7:0] reg_rdata;
  wire [6:0] band_t, dac_t;
  wire [2:0] nsel;
  wire ring_en, div_en, div_hold, cp_en, gear, inj_en, preset, ref_lost, locked, cal_fail;

  nemtrak_ctrl ctrl (
    .clk      (pins_in[0]),
    .rst_n    (pins_in[1]),
    .fb       (pins_in[2]),
    .early    (pins_in[3]),
    .late     (pins_in[4]),
    .reg_addr (8'h02),
    .reg_wdata(8'h00),
    .reg_we   (1'b0),
    .reg_rdata(reg_rdata),
    .test_en  (pins_in[5]),
    .test_band(pins_in[8:6]),
    .test_code(pins_in[11:9]),
    .test_mult(pins_in[14:12]),
    .band_t   (band_t),
    .nsel     (nsel),
    .dac_t    (dac_t),
    .ring_en  (ring_en),
    .div_en   (div_en),
    .div_hold (div_hold),
    .cp_en    (cp_en),
    .gear     (gear),
    .inj_en   (inj_en),
    .preset   (preset),
    .ref_lost (ref_lost),
    .locked   (locked),
    .cal_fail (cal_fail)
  );

  assign pins_out = {reg_rdata[7:4], reg_rdata[1], cal_fail, locked, ref_lost,
                     preset, inj_en, gear, cp_en, div_hold, div_en, ring_en, dac_t, nsel, band_t};

endmodule
