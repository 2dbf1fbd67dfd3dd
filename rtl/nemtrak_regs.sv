// Controller registers

module nemtrak_regs (
  input  logic       clk,
  input  logic       run,
  input  logic       test_en,
  input  logic [2:0] test_mult,

  input  logic [7:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  input  logic [3:0] state,
  input  logic       locked,
  input  logic       cal_fail,
  input  logic       ref_lost,
  input  logic       lost_event,
  input  logic [2:0] band,
  input  logic [2:0] code,

  output logic       enable,
  output logic       standby,
  output logic       restart,
  output logic       mult_written,
  output logic [2:0] nsel,
  output logic       band_override,
  output logic [2:0] band_value,
  output logic       code_override,
  output logic [2:0] code_value,
  output logic [7:0] hold_cycles,
  output logic [7:0] settle_cycles,
  output logic [7:0] relock_cycles,
  output logic [2:0] typical_band
);

  localparam logic [7:0] ADDR_CTRL   = 8'h00;
  localparam logic [7:0] ADDR_MULT   = 8'h01;
  localparam logic [7:0] ADDR_STATUS = 8'h02;
  localparam logic [7:0] ADDR_BAND   = 8'h03;
  localparam logic [7:0] ADDR_CODE   = 8'h04;
  localparam logic [7:0] ADDR_HOLD   = 8'h05;
  localparam logic [7:0] ADDR_SETTLE = 8'h06;
  localparam logic [7:0] ADDR_RELOCK = 8'h07;
  localparam logic [7:0] ADDR_BAND8  = 8'h08;
  localparam logic [7:0] ADDR_BAND16 = 8'h0C;

  logic [2:0] nsel_q;
  logic [2:0] entry_nsel;
  logic [14:0] bands;
  logic lost;
  logic mult_valid;
  logic [2:0] mult_nsel;
  logic [7:0] read_data;
  logic [2:0] band_read;

  assign entry_nsel = test_en ? nemtrak_pkg::clamp_nsel(test_mult) : nemtrak_pkg::DEFAULT_NSEL;

  // Accept N = 8, 10, 12, 14 or 16 only
  assign mult_valid = !reg_wdata[0] && reg_wdata >= 8'd8 && reg_wdata <= 8'd16;
  assign mult_nsel  = 3'(reg_wdata[4:1] - 4'd4);

  // Write
  always_ff @(posedge clk) begin
    if (!run) begin
      enable        <= 1'b1;
      standby       <= 1'b0;
      restart       <= 1'b0;
      mult_written  <= 1'b0;
      nsel_q        <= entry_nsel;
      lost          <= 1'b0;
      band_override <= 1'b0;
      band_value    <= '0;
      code_override <= 1'b0;
      code_value    <= '0;
      hold_cycles   <= 8'd7;
      settle_cycles <= 8'd7;          // 93 ns: the ring settles in 35 to 85 ns after a standby
      relock_cycles <= 8'd150;        // 2 us: the exit's kick on the filtered bias decays over several us
      bands         <= nemtrak_pkg::DEFAULT_BANDS;
    end else begin
      restart      <= reg_we && reg_addr == ADDR_CTRL && reg_wdata[2];
      mult_written <= reg_we && reg_addr == ADDR_MULT && mult_valid;

      // Set wins over a clear in the same cycle
      if (lost_event) lost <= 1'b1;
      else if (reg_we && reg_addr == ADDR_STATUS && reg_wdata[1]) lost <= 1'b0;

      if (reg_we) begin
        case (reg_addr)
          ADDR_CTRL: begin
            enable  <= reg_wdata[0];
            standby <= reg_wdata[1];
          end
          ADDR_MULT: if (mult_valid) nsel_q <= mult_nsel;
          ADDR_BAND: begin
            band_override <= reg_wdata[7];
            band_value    <= reg_wdata[2:0];
          end
          ADDR_CODE: begin
            code_override <= reg_wdata[7];
            code_value    <= reg_wdata[2:0];
          end
          ADDR_HOLD:   hold_cycles   <= reg_wdata;
          ADDR_SETTLE: settle_cycles <= reg_wdata;
          ADDR_RELOCK: relock_cycles <= reg_wdata;
          default:
            if (reg_addr >= ADDR_BAND8 && reg_addr <= ADDR_BAND16)
              bands[3*reg_addr[2:0] +: 3] <= reg_wdata[2:0];
        endcase
      end
    end
  end

  assign nsel = run ? nsel_q : entry_nsel;
  assign typical_band = bands[3*nsel_q +: 3];

  // Read
  assign band_read = bands[3*reg_addr[2:0] +: 3];

  always_comb begin
    case (reg_addr)
      ADDR_CTRL:   read_data = {6'b0, standby, enable};
      ADDR_MULT:   read_data = {3'b0, {1'b0, nsel_q} + 4'd4, 1'b0};
      ADDR_STATUS: read_data = {state, ref_lost, cal_fail, lost, locked};
      ADDR_BAND:   read_data = {band_override, 4'b0, band};
      ADDR_CODE:   read_data = {code_override, 4'b0, code};
      ADDR_HOLD:   read_data = hold_cycles;
      ADDR_SETTLE: read_data = settle_cycles;
      ADDR_RELOCK: read_data = relock_cycles;
      default:
        if (reg_addr >= ADDR_BAND8 && reg_addr <= ADDR_BAND16) read_data = {5'b0, band_read};
        else read_data = 8'h00;
    endcase
  end

  assign reg_rdata = run ? read_data : 8'h00;

endmodule
