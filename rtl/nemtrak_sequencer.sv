// Start-up and lock sequencer

module nemtrak_sequencer (
  input  logic       clk,
  input  logic       run,

  input  logic       test_en,
  input  logic [2:0] test_band,
  input  logic [2:0] test_code,

  input  logic       enable,
  input  logic       standby,
  input  logic       restart,
  input  logic       mult_written,
  input  logic       band_override,
  input  logic [2:0] band_value,
  input  logic       code_override,
  input  logic [2:0] code_value,
  input  logic [7:0] hold_cycles,
  input  logic [7:0] settle_cycles,
  input  logic [7:0] relock_cycles,
  input  logic [2:0] typical_band,

  input  logic [7:0] fb_count,
  input  logic       hit,
  input  logic       held,
  input  logic       steady,
  input  logic       slipping,
  input  logic       missed,
  input  logic       ref_lost,
  output logic       window_clear,

  output logic [2:0] band,
  output logic [2:0] code,
  output logic [6:0] band_t,
  output logic [6:0] dac_t,
  output logic       ring_en,
  output logic       div_en,
  output logic       div_hold,
  output logic       cp_en,
  output logic       gear,
  output logic       inj_en,
  output logic       preset,

  output logic [3:0] state,
  output logic       locked,
  output logic       cal_fail,
  output logic       lost_event
);

  // State codes, as read in STATUS
  localparam logic [3:0] RESET     = 4'd0;
  localparam logic [3:0] SEARCH    = 4'd1;
  localparam logic [3:0] ACQUIRE   = 4'd2;
  localparam logic [3:0] INJECT    = 4'd3;
  localparam logic [3:0] CALIBRATE = 4'd4;
  localparam logic [3:0] CONFIRM   = 4'd5;
  localparam logic [3:0] LOCK      = 4'd6;
  localparam logic [3:0] STANDBY   = 4'd7;
  localparam logic [3:0] TEST_HOLD = 4'd8;
  localparam logic [3:0] FAIL      = 4'd9;

  // Phases within a state
  localparam logic [1:0] NORMAL   = 2'd0;
  localparam logic [1:0] SKIP     = 2'd1;
  localparam logic [1:0] SECOND   = 2'd1;
  localparam logic [1:0] ASLEEP   = 2'd0;
  localparam logic [1:0] SETTLING = 2'd1;
  localparam logic [1:0] PULSE    = 2'd2;
  localparam logic [1:0] WAIT_REF = 2'd3;

  // Steps of the confirm
  localparam logic [1:0] PULL     = 2'd0;
  localparam logic [1:0] CHECK    = 2'd1;
  localparam logic [1:0] COUNT    = 2'd2;

  // Cycle counts. A count window opens after the settling cycles plus the two cycles that
  // the gray count takes to cross, so that it covers the fb edges of the settled cycles.
  localparam logic [9:0] RESET_CYCLES  = 10'd75;
  localparam logic [9:0] SETTLE        = 10'd2;
  localparam logic [9:0] HOLD_PULSE    = 10'd2;
  localparam logic [9:0] COUNT_OPEN    = SETTLE + 10'd2 - 10'd1;
  localparam logic [9:0] SEARCH_CLOSE  = COUNT_OPEN + 10'd32;
  localparam logic [9:0] CAL_CLOSE     = COUNT_OPEN + 10'd16;
  // tspc_div releases the divider and then the counter on the two refd edges after div_hold falls
  localparam logic [9:0] CONFIRM_OPEN  = HOLD_PULSE + COUNT_OPEN + 10'd2;
  localparam logic [9:0] CONFIRM_WAIT  = CONFIRM_OPEN + 10'd32;
  localparam logic [9:0] PULL_LIMIT    = 10'd300;
  // The timer restarts on the cycle after the count opens
  localparam logic [9:0] CAL_TARGET_CYCLES = 10'd15;
  localparam logic [9:0] RELEASE_CLEAR = HOLD_PULSE + SETTLE;
  localparam logic [9:0] TIMEOUT       = 10'd900;
  localparam logic [9:0] REF_WAIT      = 10'd16;
  localparam logic [7:0] SEARCH_TARGET = 8'd32;
  localparam logic [7:0] SEARCH_LIMIT  = 8'd40;
  localparam logic [7:0] CAL_TARGET    = 8'd16;
  localparam logic [1:0] PULSE_CYCLES  = 2'd2;
  // The pump waits for the window's first sample of a new code, as a code that does not divide
  // leaves UP on for the whole cycle
  localparam logic [9:0] PUMP_WAIT     = 10'd2;

  // Flag order: ring_en, div_en, div_hold, cp_en, gear, inj_en, preset
  function automatic logic [6:0] flags_for(input logic [3:0] which, input logic [1:0] step,
                                           input logic holding, input logic powered,
                                           input logic pumping);
    logic [6:0] flags;
    case (which)
      RESET:     flags = powered ? 7'b1100001 : 7'b0000000;
      SEARCH:    flags = 7'b1100001;
      ACQUIRE:   flags = 7'b1101000;
      INJECT:    flags = {2'b11, holding, 4'b1110};
      CALIBRATE: flags = {2'b11, holding, pumping, 3'b110};
      CONFIRM:   flags = {2'b11, holding, pumping, 3'b110};
      LOCK:      flags = 7'b1101110;
      STANDBY:
        case (step)
          ASLEEP:  flags = 7'b0000000;
          PULSE:   flags = {2'b11, holding, 4'b0110};
          default: flags = 7'b1100100;
        endcase
      TEST_HOLD: flags = 7'b1110110;
      default:   flags = 7'b1100001;
    endcase
    flags_for = flags;
  endfunction

  logic [1:0] phase, phase_next;
  logic [9:0] timer, timer_next;
  logic [1:0] pulse, pulse_next;
  logic [3:0] state_next;
  logic [2:0] band_next, code_next;
  logic [7:0] count_start, count_start_next;
  logic [2:0] last_band, last_band_next;
  logic [7:0] last_count, last_count_next;
  logic last_valid, last_valid_next;
  logic retry, retry_next;
  logic [1:0] stage, stage_next;
  logic calibrated, calibrated_next;
  logic relocking, relocking_next;
  logic [7:0] relock_timer, relock_timer_next;
  logic pumping;
  logic locked_next, cal_fail_next;
  logic [6:0] flags_q, band_t_q, dac_t_q;
  logic [6:0] flags_next, entry_flags;
  logic [2:0] entry_band, entry_code;

  logic [7:0] measured;
  logic miscount, good, judged, active, resume, restarting;
  logic [2:0] kept_band, confirm_code;
  logic confirm_second;
  logic go_off, go_standby, go_ref_wait, go_search, go_retry, go_fail, go_acquire, go_inject;
  logic go_calibrate, go_confirm, go_lock, go_wake, go_count;

  assign measured   = fb_count - count_start;
  assign restarting = restart || mult_written;
  assign active     = (state >= SEARCH && state <= LOCK) || state == TEST_HOLD
                      || (state == STANDBY && phase != ASLEEP);

  // Next state
  always_comb begin
    state_next       = state;
    phase_next       = phase;
    timer_next       = (timer == 10'h3FF) ? timer : timer + 10'd1;
    pulse_next       = (pulse == 2'd0) ? 2'd0 : pulse - 2'd1;
    band_next        = band;
    code_next        = code;
    count_start_next = count_start;
    last_band_next   = last_band;
    last_count_next  = last_count;
    last_valid_next  = last_valid;
    retry_next       = retry;
    stage_next       = stage;
    calibrated_next  = calibrated;
    relocking_next   = relocking;
    relock_timer_next = (relock_timer == 8'hFF) ? relock_timer : relock_timer + 8'd1;
    locked_next      = locked;
    cal_fail_next    = cal_fail;
    window_clear     = 1'b0;
    lost_event       = 1'b0;

    kept_band      = band;
    confirm_code   = code;
    confirm_second = 1'b0;
    miscount       = 1'b0;
    judged         = 1'b0;
    good           = !missed && measured == CAL_TARGET;
    resume         = calibrated && !restarting;

    go_off       = !enable;
    go_standby   = 1'b0;
    go_ref_wait  = 1'b0;
    go_search    = 1'b0;
    go_retry     = 1'b0;
    go_fail      = 1'b0;
    go_acquire   = 1'b0;
    go_inject    = 1'b0;
    go_calibrate = 1'b0;
    go_confirm   = 1'b0;
    go_lock      = 1'b0;
    go_wake      = 1'b0;
    go_count     = 1'b0;

    case (state)
      RESET: begin
        band_next = nemtrak_pkg::start_band(typical_band);
        code_next = nemtrak_pkg::TOP_CODE;
        if (!enable) timer_next = '0;
        else if (timer == RESET_CYCLES - 10'd1) go_count = 1'b1;
      end

      SEARCH:
        if (phase == SKIP) go_acquire = 1'b1;
        else begin
          if (timer == COUNT_OPEN) count_start_next = fb_count;
          if (timer == SEARCH_CLOSE) begin
            miscount = measured > SEARCH_LIMIT || (last_valid && measured <= last_count);

            // Keep the nearer of this band and the band before when the target is reached. A tie
            // keeps the band before, whose lock point lies above the preset where the ring's gain
            // is higher, as the faster band's may lie at the foot of its curve
            if (!miscount && measured >= SEARCH_TARGET) begin
              go_acquire = 1'b1;
              if (last_valid && SEARCH_TARGET - last_count <= measured - SEARCH_TARGET)
                kept_band = last_band;
            end else begin
              if (!miscount) begin
                last_band_next  = band;
                last_count_next = measured;
                last_valid_next = 1'b1;
              end
              if (band == 3'd0) go_acquire = 1'b1;
              else begin
                band_next  = band - 3'd1;
                timer_next = '0;
              end
            end
          end
        end

      ACQUIRE:
        if (held) go_inject = 1'b1;
        else if (timer == TIMEOUT - 10'd1) begin
          if (retry) go_fail = 1'b1;
          else       go_retry = 1'b1;
        end

      INJECT: begin
        if (timer <= RELEASE_CLEAR) window_clear = 1'b1;
        else if (held) go_calibrate = 1'b1;
        if (timer == TIMEOUT - 10'd1) begin
          if (retry) go_fail = 1'b1;
          else       go_retry = 1'b1;
        end
      end

      CALIBRATE:
        if (phase == SKIP) begin
          if (timer == HOLD_PULSE - 10'd1) go_lock = 1'b1;
        end else begin
          if (timer == '0) window_clear = 1'b1;
          if (timer == COUNT_OPEN) count_start_next = fb_count;
          if (timer == CAL_CLOSE) begin
            // Step down while the code is good, then confirm the lowest good code plus one
            if (good && code == 3'd0) begin
              go_confirm   = 1'b1;
              confirm_code = 3'd1;
            end else if (good) begin
              code_next  = code - 3'd1;
              timer_next = '0;
            end else if (code >= nemtrak_pkg::TOP_CODE - 3'd1) begin
              go_fail = 1'b1;
            end else begin
              go_confirm   = 1'b1;
              confirm_code = code + 3'd2;
            end
          end
        end

      CONFIRM: begin
        case (stage)
          // Relock with the pump at the new code, as a code that slipped while the pump ran may
          // have moved vctrl past the injection's range
          PULL:
            if (timer <= RELEASE_CLEAR) window_clear = 1'b1;
            else if (held) begin
              stage_next   = CHECK;
              timer_next   = '0;
              pulse_next   = PULSE_CYCLES;
              window_clear = 1'b1;
            end else if (timer == PULL_LIMIT) begin
              judged = 1'b1;
              good   = 1'b0;
            end

          // Release again with the pump off, so that a stretched first period stays out of the
          // window, and open the count once fb holds there
          CHECK: begin
            if (timer == RELEASE_CLEAR) window_clear = 1'b1;
            if (timer >= CONFIRM_OPEN && steady) begin
              stage_next       = COUNT;
              timer_next       = '0;
              count_start_next = fb_count;
              window_clear     = 1'b1;
            end else if (timer == CONFIRM_WAIT) begin
              judged = 1'b1;
              good   = 1'b0;
            end
          end

          default:
            if (timer == CAL_TARGET_CYCLES) judged = 1'b1;
        endcase

        // Step up once where the confirm fails
        if (judged) begin
          if (good) go_lock = 1'b1;
          else if (phase == NORMAL && code != nemtrak_pkg::TOP_CODE) begin
            go_confirm     = 1'b1;
            confirm_code   = code + 3'd1;
            confirm_second = 1'b1;
          end else go_fail = 1'b1;
        end
      end

      LOCK: begin
        if (!locked && held) begin
          locked_next     = 1'b1;
          calibrated_next = 1'b1;
          relocking_next  = 1'b0;
        end
        // A standby exit that does not relock in time counts as a loss of lock
        if ((locked && slipping) || (relocking && !held && {1'b0, relock_timer} + 9'd1 >= {1'b0, relock_cycles})) begin
          lost_event = 1'b1;
          go_search  = 1'b1;
        end
      end

      STANDBY:
        case (phase)
          ASLEEP:
            if (!standby) go_wake = 1'b1;
          SETTLING:
            if (timer + 10'd1 >= {2'b00, settle_cycles}) begin
              phase_next = PULSE;
              timer_next = '0;
              pulse_next = PULSE_CYCLES;
            end
          PULSE:
            if (timer == HOLD_PULSE - 10'd1) go_lock = 1'b1;
          default:
            if (!ref_lost) go_wake = 1'b1;
            else if (timer == REF_WAIT - 10'd1) go_search = 1'b1;
        endcase

      TEST_HOLD:
        // The reset synchroniser takes two of the hold edges
        if (timer + 10'd2 >= {2'b00, hold_cycles}) go_lock = 1'b1;

      default: ;
    endcase

    // Resume where the loop was locked, otherwise search again
    if (go_wake) begin
      relocking_next    = resume;
      relock_timer_next = '0;
      if (!resume) go_search = 1'b1;
      else if (settle_cycles == 8'd0) begin
        phase_next = PULSE;
        timer_next = '0;
        pulse_next = PULSE_CYCLES;
      end else begin
        phase_next = SETTLING;
        timer_next = '0;
      end
    end

    // Register and watchdog events. A restart while asleep or waiting for the reference takes
    // effect at the exit; in the exit's settling and pulse phases it searches at once.
    if (state == STANDBY && restarting) calibrated_next = 1'b0;
    if (lost_event) calibrated_next = 1'b0;
    if ((active || state == FAIL) && restarting && !(state == STANDBY && phase == WAIT_REF)) go_search = 1'b1;
    if (active && ref_lost && !(state == STANDBY && phase == WAIT_REF)) go_ref_wait = 1'b1;
    if (enable && standby && !(state == STANDBY && phase == ASLEEP)) go_standby = 1'b1;

    // Enter the chosen state
    if (go_off) begin
      state_next      = RESET;
      phase_next      = NORMAL;
      timer_next      = '0;
      pulse_next      = '0;
      band_next       = nemtrak_pkg::start_band(typical_band);
      code_next       = nemtrak_pkg::TOP_CODE;
      locked_next     = 1'b0;
      calibrated_next = 1'b0;
      cal_fail_next   = 1'b0;
      retry_next      = 1'b0;
      window_clear    = 1'b1;
    end else if (go_standby || go_ref_wait) begin
      state_next     = STANDBY;
      phase_next     = go_standby ? ASLEEP : WAIT_REF;
      relocking_next = 1'b0;
      timer_next   = '0;
      pulse_next   = '0;
      locked_next  = 1'b0;
      window_clear = 1'b1;
    end else if (go_search || go_retry) begin
      // Search again through Reset, so that the filter settles at the preset before counting
      state_next      = RESET;
      phase_next      = NORMAL;
      timer_next      = '0;
      pulse_next      = '0;
      band_next       = nemtrak_pkg::start_band(typical_band);
      code_next       = nemtrak_pkg::TOP_CODE;
      last_valid_next = 1'b0;
      locked_next     = 1'b0;
      calibrated_next = 1'b0;
      cal_fail_next   = 1'b0;
      retry_next      = go_retry && !go_search;
      window_clear    = 1'b1;
    end else if (go_count) begin
      state_next      = SEARCH;
      phase_next      = band_override ? SKIP : NORMAL;
      timer_next      = '0;
      band_next       = band_override ? band_value : nemtrak_pkg::start_band(typical_band);
      last_valid_next = 1'b0;
      window_clear    = 1'b1;
    end else if (go_fail) begin
      state_next    = FAIL;
      phase_next    = NORMAL;
      timer_next    = '0;
      pulse_next    = '0;
      locked_next   = 1'b0;
      cal_fail_next = 1'b1;
      window_clear  = 1'b1;
    end else if (go_acquire) begin
      state_next   = ACQUIRE;
      phase_next   = NORMAL;
      timer_next   = '0;
      band_next    = kept_band;
      window_clear = 1'b1;
    end else if (go_inject) begin
      state_next   = INJECT;
      timer_next   = '0;
      pulse_next   = PULSE_CYCLES;
      window_clear = 1'b1;
    end else if (go_calibrate) begin
      state_next   = CALIBRATE;
      phase_next   = code_override ? SKIP : NORMAL;
      timer_next   = '0;
      code_next    = code_override ? code_value : code;
      pulse_next   = code_override ? PULSE_CYCLES : 2'd0;
      window_clear = 1'b1;
    end else if (go_confirm) begin
      state_next   = CONFIRM;
      stage_next   = PULL;
      phase_next   = confirm_second ? SECOND : NORMAL;
      timer_next   = '0;
      pulse_next   = PULSE_CYCLES;
      code_next    = confirm_code;
      window_clear = 1'b1;
    end else if (go_lock) begin
      state_next   = LOCK;
      phase_next   = NORMAL;
      timer_next   = '0;
      pulse_next   = '0;
      locked_next  = 1'b0;
      window_clear = 1'b1;
    end
    if (state_next != LOCK && state_next != STANDBY) relocking_next = 1'b0;

    // Run the pump on each code from the window's first sample of it until the first miss
    pumping = 1'b0;
    if (state_next == CALIBRATE && phase_next == NORMAL)
      pumping = timer_next >= PUMP_WAIT && !missed && hit;
    else if (state_next == CONFIRM)
      pumping = stage_next == PULL || (stage_next == COUNT && !(stage == COUNT && (missed || !hit)));
  end

  // Outputs held from time zero, before any clock edge
  assign entry_band  = test_en ? test_band : nemtrak_pkg::start_band(nemtrak_pkg::DEFAULT_BANDS[3*nemtrak_pkg::DEFAULT_NSEL +: 3]);
  assign entry_code  = test_en ? test_code : nemtrak_pkg::TOP_CODE;
  assign entry_flags = flags_for(test_en ? TEST_HOLD : RESET, NORMAL, test_en, 1'b1, 1'b0);
  assign flags_next  = flags_for(state_next, phase_next, pulse_next != 2'd0, enable, pumping);

  // Load the entry while in reset, so the outputs do not change at release
  always_ff @(posedge clk) begin
    if (!run) begin
      state       <= test_en ? TEST_HOLD : RESET;
      phase       <= NORMAL;
      timer       <= '0;
      pulse       <= '0;
      band        <= entry_band;
      code        <= entry_code;
      count_start <= '0;
      last_band   <= '0;
      last_count  <= '0;
      last_valid  <= 1'b0;
      retry       <= 1'b0;
      stage       <= PULL;
      calibrated  <= 1'b0;
      relocking   <= 1'b0;
      relock_timer <= '0;
      locked      <= 1'b0;
      cal_fail    <= 1'b0;
      flags_q     <= entry_flags;
      band_t_q    <= nemtrak_pkg::thermometer(entry_band);
      dac_t_q     <= nemtrak_pkg::thermometer(entry_code);
    end else begin
      state       <= state_next;
      phase       <= phase_next;
      timer       <= timer_next;
      pulse       <= pulse_next;
      band        <= band_next;
      code        <= code_next;
      count_start <= count_start_next;
      last_band   <= last_band_next;
      last_count  <= last_count_next;
      last_valid  <= last_valid_next;
      retry       <= retry_next;
      stage       <= stage_next;
      calibrated  <= calibrated_next;
      relocking   <= relocking_next;
      relock_timer <= relock_timer_next;
      locked      <= locked_next;
      cal_fail    <= cal_fail_next;
      flags_q     <= flags_next;
      band_t_q    <= nemtrak_pkg::thermometer(band_next);
      dac_t_q     <= nemtrak_pkg::thermometer(code_next);
    end
  end

  // Retime div_hold to the falling clock edge. tspc_div releases the divider on the first refd
  // edge after div_hold falls, and refd follows the reference by 0.65 to 1.09 ns, so a fall just
  // after the rising edge raced the refd sample of the same cycle.
  logic hold_q;

  always_ff @(negedge clk) begin
    if (!run) hold_q <= entry_flags[4];
    else      hold_q <= flags_q[4];
  end

  // Drive the entry values while rst_n is low
  assign {ring_en, div_en, cp_en, gear, inj_en, preset} = run ? {flags_q[6:5], flags_q[3:0]}
                                                              : {entry_flags[6:5], entry_flags[3:0]};
  assign div_hold = run ? hold_q : entry_flags[4];
  assign band_t = run ? band_t_q : nemtrak_pkg::thermometer(entry_band);
  assign dac_t  = run ? dac_t_q  : nemtrak_pkg::thermometer(entry_code);

endmodule
