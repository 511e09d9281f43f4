// Control logic of the DLL, clocked by LCLK at CK/8.
`timescale 1ns/1ps

module dll_ctrl #(
  parameter int START_MODE  = 0,   // 0 POWERUP, 1 ACQUIRE at once, 2 TRACK at the start codes
  parameter int START_LSB   = 0,   // 0 uncalibrated, 1 to 31 preset unit_lsb with the valid flag set
  parameter int START_COUNT = 0,
  parameter int START_CODE  = 16
) (
  input  logic        lclk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        ovf,
  input  logic [31:0] count_t,
  input  logic        stby,
  input  logic [2:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic        acqreq,
  output logic [4:0]  fine_code,
  output logic        count_ld,
  output logic [31:0] count_td,
  output logic        pd,
  output logic        lock,
  output logic        cal_fail,
  output logic [2:0]  state,
  output logic [7:0]  reg_rdata
);

  // STATES
  localparam logic [2:0] POWERUP   = 3'd0;
  localparam logic [2:0] ACQUIRE   = 3'd1;
  localparam logic [2:0] SAR       = 3'd2;
  localparam logic [2:0] CALIBRATE = 3'd3;
  localparam logic [2:0] TRACK     = 3'd4;
  localparam logic [2:0] STANDBY   = 3'd5;
  localparam logic [2:0] CAL_FAIL  = 3'd7;

  localparam logic [1:0] CAL_STEP  = 2'd0;
  localparam logic [1:0] CAL_SAR   = 2'd1;
  localparam logic [1:0] CAL_CHECK = 2'd2;
  localparam logic [1:0] CAL_PROBE = 2'd3;

  // CALIBRATE RETURN POINTS
  localparam logic [1:0] HOME_BASE   = 2'd0;   // count and code of the first SAR
  localparam logic [1:0] HOME_ZERO   = 2'd1;   // count 0 and home_code, after a search on the next k
  localparam logic [1:0] HOME_ABOVE  = 2'd2;   // one count above the first SAR
  localparam logic [1:0] HOME_BELOW  = 2'd3;   // one count below the first SAR

  // REGISTER MAP
  localparam logic [2:0] REG_CONTROL = 3'd0;
  localparam logic [2:0] REG_STATUS  = 3'd1;
  localparam logic [2:0] REG_COUNT   = 3'd2;
  localparam logic [2:0] REG_FINE    = 3'd3;
  localparam logic [2:0] REG_UNIT    = 3'd4;
  localparam logic [2:0] REG_LOSS    = 3'd5;

  localparam logic [4:0] CODE_MID  = 5'd16;
  localparam logic [4:0] CODE_MAX  = 5'd31;
  localparam logic [4:0] COUNT_MAX = 5'd31;
  localparam int         LOCK_RUN  = 4;
  localparam logic [4:0] PROBE_STEP = 5'd4;

  localparam logic [2:0] START_STATE = (START_MODE == 1) ? ACQUIRE
                                     : (START_MODE == 2) ? TRACK : POWERUP;

  // REGISTERS
  logic [2:0] state_q;
  logic       lock_q;
  logic [1:0] powerup_ticks;
  logic       retried;
  logic [3:0] sar_step;
  logic [1:0] cal_phase;
  logic       step_down;       // calibration moved the count down
  logic [4:0] first_code;      // result of the first SAR
  logic [1:0] home_kind;
  logic [4:0] home_code;
  logic       corrected;       // a SAR on a rail has moved the count once
  logic       probe_wait;      // probe count loaded, decision at the next tick
  logic       probe_early;     // a probe has seen EARLY
  logic       probe_refine;    // last probe, inside the bracket
  logic [4:0] count;
  logic [4:0] unit_lsb;
  logic       cal_valid;
  logic       codes_valid;     // count and code are a lock point, cleared by every acquisition
  logic       failed_before;   // CAL_FAIL at the previous tick as well
  logic       hunting;         // re-acquired from TRACK, no LOCK since
  logic       settling;        // TRACK after a hold or override, no LOCK since
  logic [7:0] loss_count;
  logic       last_early;
  logic [5:0] equal_run;       // 0 until the first TRACK decision
  logic [2:0] alt_run;

  logic       enable;
  logic       track_enable;
  logic       override_enable;
  logic       force_acquire;
  logic [4:0] override_code;

  // STANDBY
  // STBY clears awake without LCLK, so a standby is remembered even when LCLK
  // stops before any edge sees the pin. The sequencer takes it through one
  // flop because STBY is asynchronous to LCLK, and a whole LCLK period is
  // left for that flop to settle.
  logic sleep_clear, awake, booted, asleep, asleep_sync, sleeping;

  assign sleep_clear = stby || !rst_n;

  always_ff @(posedge lclk or posedge sleep_clear) begin
    if (sleep_clear)
      awake <= 1'b0;
    else
      awake <= 1'b1;
  end

  always_ff @(posedge lclk or negedge rst_n) begin
    if (!rst_n) begin
      booted      <= 1'b0;
      asleep_sync <= 1'b0;
    end else begin
      booted      <= 1'b1;
      asleep_sync <= asleep;
    end
  end

  assign asleep   = booted && !awake;
  assign sleeping = asleep || asleep_sync;

  assign pd       = stby;
  assign lock     = lock_q && !sleeping;
  assign state    = sleeping ? STANDBY : state_q;

  // A CAL_FAIL entered on the edge that first saw STBY is withdrawn at the
  // next edge, so it is not shown.
  assign cal_fail = state_q == CAL_FAIL && (failed_before || !asleep_sync);

  // CAPTURE READBACK
  logic [5:0] captured;
  logic       capture_ok;

  always_comb begin
    captured = '0;
    for (int i = 1; i < 32; i++)
      captured = captured + 6'(count_t[i]);
  end

  assign capture_ok = count_t[0] && !ovf;

  // COUNT THERMOMETER
  always_comb begin
    count_td = 32'h1;
    for (int i = 1; i < 32; i++)
      count_td[i] = (5'(i) <= count);
  end

  // SAR STEP
  logic [4:0] sar_code;

  assign sar_code = early ? fine_code + 5'(sar_step) : fine_code - 5'(sar_step);

  // CALIBRATION ARITHMETIC
  // The count moves toward the side where the fine code has room, unless the
  // line has no unit left on that side.
  logic              step_down_next;
  logic signed [6:0] unit_diff;
  logic              code_on_rail;
  logic              unit_ok;

  assign step_down_next = (fine_code < CODE_MID) ? (count != 5'd0) : (count == COUNT_MAX);
  assign unit_diff      = step_down ? 7'(fine_code) - 7'(first_code)
                                    : 7'(first_code) - 7'(fine_code);
  assign code_on_rail   = fine_code == 5'd1 || fine_code == CODE_MAX;
  assign unit_ok        = unit_diff >= 7'sd4 && unit_diff <= 7'sd28;

  // From count 0 with FB late the only room below is on the next k, about
  // tCK/t_u counts up. It is searched when the step up to count 1 has failed.
  logic search_next_k;

  assign search_next_k = !step_down && count == 5'd1 && first_code < CODE_MID && home_kind != HOME_ZERO;

  // RETURN FROM CALIBRATE
  logic [4:0]        base_count;
  logic signed [6:0] code_above, code_below;
  logic [4:0]        home_count_next, home_code_next;

  assign base_count = step_down ? count + 5'd1 : count - 5'd1;
  assign code_above = 7'(first_code) - unit_diff;
  assign code_below = 7'(first_code) + unit_diff;

  // slices taken outside always_comb, where Icarus warns on a constant part-select
  logic [4:0] code_above_low, code_below_low;
  assign code_above_low = code_above[4:0];
  assign code_below_low = code_below[4:0];

  always_comb begin
    home_count_next = base_count;
    home_code_next  = first_code;
    case (home_kind)
      HOME_ZERO: begin
        home_count_next = 5'd0;
        home_code_next  = home_code;
      end
      HOME_ABOVE: if (code_above >= 7'sd0) begin
        home_count_next = base_count + 5'd1;
        home_code_next  = code_above_low;
      end
      HOME_BELOW: if (code_below <= 7'sd31) begin
        home_count_next = base_count - 5'd1;
        home_code_next  = code_below_low;
      end
      default: ;
    endcase
  end

  // TRACK DECISION
  logic [5:0] equal_next;
  logic [2:0] alt_next;
  logic       at_top, at_bottom, reacquire;

  always_comb begin
    if (equal_run == '0) begin
      equal_next = 6'd1;
      alt_next   = 3'd1;
    end else if (early == last_early) begin
      equal_next = (equal_run == 6'h3f) ? equal_run : equal_run + 6'd1;
      alt_next   = 3'd1;
    end else begin
      equal_next = 6'd1;
      alt_next   = (alt_run == 3'd7) ? alt_run : alt_run + 3'd1;
    end
  end

  // A count step that would leave the line forces a new acquisition, which
  // then lands on the other multiple of tCK. The run of equal decisions is
  // not a loss while TRACK walks back after a hold or an override.
  logic at_line_end, track_held;

  assign at_top      = early && fine_code == CODE_MAX;
  assign at_bottom   = !early && fine_code == 5'd0;
  assign at_line_end = (at_top && count == COUNT_MAX) || (at_bottom && count == 5'd0);
  assign reacquire   = (equal_next >= 6'(unit_lsb) + 6'd4 && !settling) || at_line_end;
  assign track_held  = override_enable || !track_enable;

  // LOSS COUNTER
  logic       loss_clear;
  logic [7:0] loss_kept, loss_next;

  assign loss_clear = reg_we && reg_addr == REG_LOSS;
  assign loss_kept  = loss_clear ? 8'd0 : loss_count;
  assign loss_next  = (loss_kept == 8'hff) ? loss_kept : loss_kept + 8'd1;

  // CONTROL REGISTER
  always_ff @(posedge lclk or negedge rst_n) begin
    if (!rst_n) begin
      enable          <= 1'b1;
      track_enable    <= 1'b1;
      override_enable <= 1'b0;
      force_acquire   <= 1'b0;
      override_code   <= CODE_MID;
    end else begin
      force_acquire <= 1'b0;
      if (reg_we && reg_addr == REG_CONTROL) begin
        enable          <= reg_wdata[0];
        force_acquire   <= reg_wdata[1];
        track_enable    <= reg_wdata[2];
        override_enable <= reg_wdata[3];
      end
      if (reg_we && reg_addr == REG_FINE)
        override_code <= reg_wdata[4:0];
    end
  end

  // SEQUENCER
  always_ff @(posedge lclk or negedge rst_n) begin
    if (!rst_n) begin
      state_q       <= START_STATE;
      acqreq        <= START_MODE == 1;
      fine_code     <= (START_MODE == 2) ? 5'(START_CODE) : CODE_MID;
      count         <= (START_MODE == 2) ? 5'(START_COUNT) : 5'd0;
      unit_lsb      <= 5'(START_LSB);
      cal_valid     <= START_LSB != 0;
      codes_valid   <= START_MODE == 2;
      count_ld      <= 1'b0;
      powerup_ticks <= '0;
      retried       <= 1'b0;
      sar_step      <= '0;
      cal_phase     <= CAL_STEP;
      step_down     <= 1'b0;
      first_code    <= CODE_MID;
      home_kind     <= HOME_BASE;
      home_code     <= CODE_MID;
      corrected     <= 1'b0;
      probe_wait    <= 1'b0;
      probe_early   <= 1'b0;
      probe_refine  <= 1'b0;
      hunting       <= 1'b0;
      settling      <= 1'b0;
      failed_before <= 1'b0;
      loss_count    <= '0;
      last_early    <= 1'b0;
      equal_run     <= '0;
      alt_run       <= '0;
      lock_q        <= 1'b0;
    end else begin
      count_ld <= 1'b0;
      acqreq   <= 1'b0;

      failed_before <= state_q == CAL_FAIL;
      loss_count    <= loss_kept;

      // A standby leaves CAL_FAIL in place, unless CAL_FAIL was entered on
      // the edge that first saw STBY. That decision rests on an acquisition
      // or a detector decision made while the receivers were going down, so
      // the part calibrates again instead.
      if (asleep_sync) begin
        lock_q <= 1'b0;
        if (!(state_q == CAL_FAIL && failed_before))
          state_q <= STANDBY;

      end else if (!enable) begin
        state_q       <= POWERUP;
        powerup_ticks <= '0;
        lock_q        <= 1'b0;

      end else if (force_acquire && state_q != POWERUP && state_q != STANDBY) begin
        state_q     <= ACQUIRE;
        fine_code   <= CODE_MID;
        codes_valid <= 1'b0;
        retried     <= 1'b0;
        hunting     <= 1'b0;
        settling    <= 1'b0;
        lock_q      <= 1'b0;

      end else begin
        case (state_q)
          POWERUP: begin
            powerup_ticks <= powerup_ticks + 2'd1;
            if (powerup_ticks == 2'd3) begin
              if (cal_valid && codes_valid) begin
                state_q   <= TRACK;
                equal_run <= '0;
                alt_run   <= '0;
              end else begin
                state_q     <= ACQUIRE;
                fine_code   <= CODE_MID;
                codes_valid <= 1'b0;
                retried     <= 1'b0;
                settling    <= 1'b0;
              end
            end
          end

          // The first SAR step waits one tick after the read, so that it
          // rests on the held line at the new count. The detector's decision
          // reaches the logic a CK cycle after its REF rise, and at k = 2 the
          // read tick still sees the decision of the MUX edges.
          //
          // The request goes out one tick after code 16 is applied, so the
          // fine bank has latched it before the forward run is measured. No
          // request goes out while STBY is remembered, because the receivers
          // are off or the sequencer is about to leave for STANDBY. asleep
          // reaches this one flop unsynchronised. Either value is safe,
          // because the sequencer is in STANDBY within two edges either way.
          ACQUIRE: begin
            if (!acqreq) begin
              acqreq <= !asleep;
            end else if (capture_ok) begin
              state_q   <= SAR;
              count     <= captured[4:0];
              fine_code <= CODE_MID;
              sar_step  <= 4'd8;
              retried   <= 1'b0;
              home_kind <= HOME_BASE;
              corrected <= 1'b0;
            end else if (!retried) begin
              retried <= 1'b1;
            end else begin
              state_q   <= CAL_FAIL;
              cal_valid <= 1'b0;
            end
          end

          // A part that is already calibrated skips CALIBRATE, so a
          // re-acquisition costs only the SAR.
          SAR: begin
            fine_code <= sar_code;
            sar_step  <= sar_step >> 1;
            if (sar_step == 4'd1) begin
              if (cal_valid) begin
                state_q     <= TRACK;
                codes_valid <= 1'b1;
                equal_run   <= '0;
                alt_run     <= '0;
              end else begin
                state_q   <= CALIBRATE;
                cal_phase <= CAL_STEP;
              end
            end
          end

          CALIBRATE: begin
            case (cal_phase)
              // A first SAR on a rail moves the count once toward the room and
              // runs again, and CALIBRATE later returns to the window's count
              // if its code fits.
              CAL_STEP: begin
                first_code <= fine_code;
                step_down  <= step_down_next;
                if (code_on_rail) begin
                  if (!corrected && (fine_code == 5'd1 ? count != 5'd0 : count != COUNT_MAX)) begin
                    corrected <= 1'b1;
                    if (home_kind == HOME_BASE)
                      home_kind <= (fine_code == 5'd1) ? HOME_ABOVE : HOME_BELOW;
                    count     <= (fine_code == 5'd1) ? count - 5'd1 : count + 5'd1;
                    count_ld  <= 1'b1;
                    fine_code <= CODE_MID;
                    sar_step  <= 4'd8;
                    state_q   <= SAR;
                  end else begin
                    state_q   <= CAL_FAIL;
                    cal_valid <= 1'b0;
                  end
                end else begin
                  count     <= step_down_next ? count - 5'd1 : count + 5'd1;
                  count_ld  <= 1'b1;
                  fine_code <= CODE_MID;
                  sar_step  <= 4'd8;
                  cal_phase <= CAL_SAR;
                end
              end

              // The probes step the count by PROBE_STEP at code 16 until FB turns
              // late after it has been early, which brackets the next k's lock
              // point. One probe inside the bracket then picks a count whose lock
              // code lies within one unit of 16. A count is held for two ticks,
              // because count_ld must never be high on two ticks running.
              CAL_PROBE: begin
                probe_wait <= !probe_wait;
                if (!probe_wait) begin
                  if (probe_refine) begin
                    count    <= early ? count + 5'd1 : count - 5'd1;
                    count_ld <= 1'b1;
                    sar_step <= 4'd8;
                    state_q  <= SAR;
                  end else if (!early && probe_early) begin
                    count        <= count - 5'd2;
                    count_ld     <= 1'b1;
                    probe_refine <= 1'b1;
                  end else if (count > COUNT_MAX - PROBE_STEP) begin
                    state_q   <= CAL_FAIL;
                    cal_valid <= 1'b0;
                  end else begin
                    probe_early <= probe_early || early;
                    count       <= count + PROBE_STEP;
                    count_ld    <= 1'b1;
                  end
                end
              end

              CAL_SAR: begin
                fine_code <= sar_code;
                sar_step  <= sar_step >> 1;
                if (sar_step == 4'd1)
                  cal_phase <= CAL_CHECK;
              end

              default: begin
                if ((code_on_rail || !unit_ok) && search_next_k) begin
                  home_kind    <= HOME_ZERO;
                  home_code    <= first_code;
                  count        <= PROBE_STEP;
                  count_ld     <= 1'b1;
                  fine_code    <= CODE_MID;
                  probe_wait   <= 1'b1;
                  probe_early  <= 1'b0;
                  probe_refine <= 1'b0;
                  cal_phase    <= CAL_PROBE;
                end else if (code_on_rail || !unit_ok) begin
                  state_q   <= CAL_FAIL;
                  cal_valid <= 1'b0;
                end else begin
                  unit_lsb    <= unit_diff[4:0];
                  cal_valid   <= 1'b1;
                  codes_valid <= 1'b1;
                  count       <= home_count_next;
                  count_ld    <= 1'b1;
                  fine_code   <= home_code_next;
                  state_q     <= TRACK;
                  equal_run   <= '0;
                  alt_run     <= '0;
                end
              end
            endcase
          end

          // A hold or an override drops LOCK and the decision runs. TRACK
          // then counts LOCK afresh, and a line end met before that LOCK
          // re-acquires like a forced acquisition.
          TRACK: begin
            if (track_held) begin
              lock_q    <= 1'b0;
              equal_run <= '0;
              alt_run   <= '0;
              settling  <= 1'b1;
              if (override_enable)
                fine_code <= override_code;
            end else begin
              last_early <= early;
              equal_run  <= equal_next;
              alt_run    <= alt_next;

              if (reacquire) begin
                lock_q <= 1'b0;
                if (!settling)
                  loss_count <= loss_next;
                if (hunting && !settling) begin
                  state_q   <= CAL_FAIL;
                  cal_valid <= 1'b0;
                end else begin
                  state_q     <= ACQUIRE;
                  fine_code   <= CODE_MID;
                  codes_valid <= 1'b0;
                  retried     <= 1'b0;
                  hunting     <= hunting || !settling;
                  settling    <= 1'b0;
                end
              end else begin
                if (alt_next >= 3'(LOCK_RUN)) begin
                  lock_q   <= 1'b1;
                  hunting  <= 1'b0;
                  settling <= 1'b0;
                end
                if (at_top) begin
                  count     <= count + 5'd1;
                  count_ld  <= 1'b1;
                  fine_code <= CODE_MAX - unit_lsb;
                end else if (at_bottom) begin
                  count     <= count - 5'd1;
                  count_ld  <= 1'b1;
                  fine_code <= unit_lsb;
                end else begin
                  fine_code <= early ? fine_code + 5'd1 : fine_code - 5'd1;
                end
              end
            end
          end

          STANDBY: begin
            state_q       <= POWERUP;
            powerup_ticks <= '0;
          end

          CAL_FAIL: ;

          default: begin
            state_q       <= POWERUP;
            powerup_ticks <= '0;
          end
        endcase
      end
    end
  end

  // REGISTER READ
  always_ff @(posedge lclk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        REG_CONTROL: reg_rdata <= {4'd0, override_enable, track_enable, 1'b0, enable};
        REG_STATUS:  reg_rdata <= {2'd0, cal_valid, state_q, cal_fail, lock_q};
        REG_COUNT:   reg_rdata <= {3'd0, count};
        REG_FINE:    reg_rdata <= {3'd0, fine_code};
        REG_UNIT:    reg_rdata <= {3'd0, unit_lsb};
        REG_LOSS:    reg_rdata <= loss_count;
        default:     reg_rdata <= '0;
      endcase
    end
  end

endmodule
