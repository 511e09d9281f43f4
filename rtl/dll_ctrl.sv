// Control logic of the DLL, clocked by LCLK at CK/8.
`timescale 1ns/1ps

module dll_ctrl #(
  parameter bit START_ACQUIRE = 1'b0,  // loop benches only
  parameter int UNIT_LSB      = 10     // fine codes per coarse unit, 1 to 31
) (
  input  logic        lclk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        ovf,
  input  logic [31:0] count_t,
  output logic        acqreq,
  output logic [4:0]  fine_code,
  output logic        count_ld,
  output logic [31:0] count_td,
  output logic        pd,
  output logic        lock,
  output logic        cal_fail,
  output logic [2:0]  state
);

  // STATES
  // Codes 3 and 5 are reserved for CALIBRATE and STANDBY so that the
  // encoding seen by the register block stays fixed when they are added.
  localparam logic [2:0] POWERUP   = 3'd0;
  localparam logic [2:0] ACQUIRE   = 3'd1;
  localparam logic [2:0] SAR       = 3'd2;
  localparam logic [2:0] TRACK     = 3'd4;
  localparam logic [2:0] CAL_FAIL  = 3'd7;

  localparam logic [4:0] CODE_MID  = 5'd16;
  localparam logic [4:0] CODE_MAX  = 5'd31;
  localparam logic [4:0] CODE_STEP = 5'(UNIT_LSB);
  localparam int         LOCK_RUN  = 4;
  localparam int         LOSS_RUN  = UNIT_LSB + 4;

  // REGISTERS
  logic [1:0] powerup_ticks;
  logic       requested;      // acqreq raised, capture read at next tick
  logic       retried;
  logic [3:0] sar_step;
  logic [4:0] count;
  logic       last_early;
  logic [5:0] equal_run;      // 0 until the first TRACK decision
  logic [2:0] alt_run;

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

  assign pd = 1'b0;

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

  // A count step that would leave the line forces a new acquisition,
  // which then lands on the other multiple of tCK.
  assign at_top    = early && fine_code == CODE_MAX;
  assign at_bottom = !early && fine_code == 5'd0;
  assign reacquire = int'(equal_next) >= LOSS_RUN
                  || (at_top && count == 5'd31)
                  || (at_bottom && count == 5'd0);

  // SEQUENCER
  always_ff @(posedge lclk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= START_ACQUIRE ? ACQUIRE : POWERUP;
      requested     <= START_ACQUIRE;
      acqreq        <= START_ACQUIRE;
      fine_code     <= CODE_MID;
      count_ld      <= 1'b0;
      powerup_ticks <= '0;
      retried       <= 1'b0;
      sar_step      <= '0;
      count         <= '0;
      last_early    <= 1'b0;
      equal_run     <= '0;
      alt_run       <= '0;
      lock          <= 1'b0;
      cal_fail      <= 1'b0;
    end else begin
      count_ld <= 1'b0;

      case (state)
        POWERUP: begin
          powerup_ticks <= powerup_ticks + 2'd1;
          if (powerup_ticks == 2'd3) begin
            state     <= ACQUIRE;
            fine_code <= CODE_MID;
            requested <= 1'b0;
            retried   <= 1'b0;
          end
        end

        // The request goes out one tick after code 16 is applied, so the
        // fine bank has latched it before the forward run is measured.
        ACQUIRE: begin
          if (!requested) begin
            acqreq    <= 1'b1;
            requested <= 1'b1;
          end else begin
            acqreq    <= 1'b0;
            requested <= 1'b0;
            if (capture_ok) begin
              state     <= SAR;
              count     <= captured[4:0];
              fine_code <= early ? CODE_MID + 5'd8 : CODE_MID - 5'd8;
              sar_step  <= 4'd4;
              retried   <= 1'b0;
            end else if (!retried) begin
              retried <= 1'b1;
            end else begin
              state    <= CAL_FAIL;
              cal_fail <= 1'b1;
            end
          end
        end

        SAR: begin
          fine_code <= early ? fine_code + 5'(sar_step) : fine_code - 5'(sar_step);
          sar_step  <= sar_step >> 1;
          if (sar_step == 4'd1) begin
            state     <= TRACK;
            equal_run <= '0;
            alt_run   <= '0;
          end
        end

        TRACK: begin
          last_early <= early;
          equal_run  <= equal_next;
          alt_run    <= alt_next;
          if (alt_next >= 3'(LOCK_RUN))
            lock <= 1'b1;

          if (reacquire) begin
            lock      <= 1'b0;
            state     <= ACQUIRE;
            fine_code <= CODE_MID;
            requested <= 1'b0;
            retried   <= 1'b0;
          end else if (at_top) begin
            count     <= count + 5'd1;
            count_ld  <= 1'b1;
            fine_code <= CODE_MAX - CODE_STEP;
          end else if (at_bottom) begin
            count     <= count - 5'd1;
            count_ld  <= 1'b1;
            fine_code <= CODE_STEP;
          end else begin
            fine_code <= early ? fine_code + 5'd1 : fine_code - 5'd1;
          end
        end

        CAL_FAIL: ;

        default: begin
          state     <= ACQUIRE;
          fine_code <= CODE_MID;
          requested <= 1'b0;
          retried   <= 1'b0;
        end
      endcase
    end
  end

endmodule
