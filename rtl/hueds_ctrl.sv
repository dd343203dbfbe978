// Start-up sequencer, band search, gain trim, lock control and registers of the HUEDS PLL.
module hueds_ctrl (
  input  logic       clk_ref_i,
  input  logic       clk_fb_i,
  input  logic       overlap_i,
  input  logic       rst_ni,
  input  logic [2:0] reg_addr_i,
  input  logic [7:0] reg_wdata_i,
  input  logic       reg_we_i,
  output logic [7:0] reg_rdata_o,
  output logic       locked_o,
  output logic       cal_fail_o,
  output logic [3:0] band_o,
  output logic [5:0] pump_code_o,
  output logic       pump_x2_o,
  output logic [3:0] pfd_en_o,
  output logic       pump2_en_o,
  output logic [1:0] n_sel_o,
  output logic       fb_reset_o,
  output logic       preset_en_o,
  output logic [1:0] preset_sel_o
);

  // SEQUENCE TIMING
  localparam int unsigned BIAS_CYCLES   = 40;    // bias_gen start-up before any preset level is used
  localparam int unsigned PRESET_CYCLES = 20;    // preset gates settle vctrl and Cz in a few ns
  localparam int unsigned SEARCH_SETTLE = 8;     // ring after a band change, preset held
  localparam int unsigned W_SEARCH      = 64;    // rising clk_fb edges equal the window in lock
  localparam int unsigned FIT_SETTLE    = 8;     // preset level and band change before a fit count
  localparam int unsigned G             = 128;   // gain fit window, both clk_fb edges counted
  localparam int unsigned PRESET_SETTLE = 20;    // back to 0.5 VDD before every release (R2-4)
  localparam int unsigned ENABLE_DELAY  = 2;     // fixed, release to PFD enables (R2-4)
  localparam int unsigned PFD_OFF_WAIT  = 3;     // a PFD drops its enable on its own R fall, 5 ns late
  localparam int unsigned ACQUIRE_LIMIT = 2048;  // eight times the planned 250-cycle acquisition

  // TRIM CONSTANT
  // The fit counts both edges over G cycles of 2.5 ns between 0.35 and 0.65 VDD (210 mV at
  // 0.7 V), so the count difference is 2 G Kvco dV / (f_ref N). The nominal gain at N = 10
  // gives 112.896 counts, which takes CODE_NOMINAL, and the code is TRIM_CONSTANT / diff.
  localparam int unsigned CODE_NOMINAL      = 30;    // mid-range code at the nominal gain
  localparam int unsigned KVCO_MHZ_PER_V    = 8400;  // nominal gain fit of the N = 10 band at tt
  localparam int unsigned N_NOMINAL         = 10;
  localparam int unsigned FIT_SPAN_MV       = 210;   // 0.3 of 0.7 V
  localparam int unsigned REF_MHZ           = 400;
  localparam int unsigned DIFF_NOMINAL_MILLI =
      (2 * G * KVCO_MHZ_PER_V * FIT_SPAN_MV) / (REF_MHZ * N_NOMINAL);  // 112896
  localparam int unsigned TRIM_CONSTANT = (CODE_NOMINAL * DIFF_NOMINAL_MILLI + 500) / 1000;  // 3387

  localparam int unsigned CODE_MIN    = 8;   // pump code range of charge_pump
  localparam int unsigned CODE_MAX    = 63;
  localparam int unsigned CODE_RESET  = 32;

  // WIDTHS AND ENCODINGS
  localparam int unsigned CountWidth    = 10;  // clk_fb counts, modulo 1024
  localparam int unsigned FitWidth      = 11;  // both-edge count, 432 at 1.35 GHz
  localparam int unsigned RoomWidth     = 12;  // signed room in counts
  localparam int unsigned TimerWidth    = $clog2(ACQUIRE_LIMIT);
  localparam int unsigned DividendWidth = 13;  // 2 TRIM_CONSTANT + diff
  localparam int unsigned DivisorWidth  = 12;  // 2 diff

  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_BAND   = 3'd1;
  localparam logic [2:0] ADDR_PUMP   = 3'd2;
  localparam logic [2:0] ADDR_STATUS = 3'd3;
  localparam logic [2:0] ADDR_TRIM   = 3'd4;
  localparam logic [2:0] ADDR_GAIN   = 3'd5;

  localparam logic [1:0] MODE_CONVENTIONAL = 2'b01;
  localparam logic [1:0] MODE_DOUBLE       = 2'b10;

  localparam logic [1:0] PRESET_MID  = 2'b00;  // 0.5 VDD
  localparam logic [1:0] PRESET_LOW  = 2'b01;  // 0.35 VDD
  localparam logic [1:0] PRESET_HIGH = 2'b10;  // 0.65 VDD

  localparam logic [1:0] N_SEL_RESET = 2'b01;  // N = 10
  localparam logic [1:0] N_SEL_NONE  = 2'b11;

  typedef enum logic [3:0] {
    StIdle    = 4'd0,
    StBias    = 4'd1,
    StPreset  = 4'd2,
    StSearch  = 4'd3,
    StPick    = 4'd4,
    StTrim    = 4'd5,
    StRelease = 4'd6,
    StAcquire = 4'd7,
    StLocked  = 4'd8,
    StFail    = 4'd9
  } state_e;

  localparam logic [TimerWidth-1:0] BiasLast    = TimerWidth'(BIAS_CYCLES - 1);
  localparam logic [TimerWidth-1:0] PresetLast  = TimerWidth'(PRESET_CYCLES - 1);
  localparam logic [TimerWidth-1:0] SearchStart = TimerWidth'(SEARCH_SETTLE);
  localparam logic [TimerWidth-1:0] SearchEnd   = TimerWidth'(SEARCH_SETTLE + W_SEARCH);
  localparam logic [TimerWidth-1:0] FitStart    = TimerWidth'(FIT_SETTLE);
  localparam logic [TimerWidth-1:0] FitEnd      = TimerWidth'(FIT_SETTLE + G);
  localparam logic [TimerWidth-1:0] SettleLast  = TimerWidth'(PRESET_SETTLE - 1);
  localparam logic [TimerWidth-1:0] EnableLast  = TimerWidth'(ENABLE_DELAY - 1);
  localparam logic [TimerWidth-1:0] AcquireLast = TimerWidth'(ACQUIRE_LIMIT - 1);
  localparam logic [CountWidth-1:0] SearchTarget = CountWidth'(W_SEARCH);
  localparam logic [RoomWidth-1:0]  FitTarget    = RoomWidth'(2 * G);

  // CLOCK-DOMAIN CROSSINGS
  logic                  rst_n;
  logic [CountWidth-1:0] fb_rise, fb_fall;
  logic                  overlap_pulse;

  hueds_cdc #(
    .CountWidth(CountWidth)
  ) u_cdc (
    .clk_ref_i,
    .clk_fb_i,
    .rst_ni,
    .overlap_i,
    .rst_ref_no     (rst_n),
    .fb_rise_o      (fb_rise),
    .fb_fall_o      (fb_fall),
    .overlap_pulse_o(overlap_pulse)
  );

  // REGISTER WRITES
  logic [1:0] ctrl_n_sel_q, ctrl_mode_q;
  logic       ctrl_band_override_q, ctrl_pump_override_q;
  logic [3:0] band_override_q;
  logic [5:0] pump_override_q;
  logic       ctrl_write, band_write, pump_write, status_write;
  logic       start_write, park_write;
  logic [1:0] mode_d;
  logic [1:0] wdata_n_sel, wdata_mode;
  logic       wdata_start, wdata_clear_loss, wdata_band_override, wdata_pump_override;

  assign wdata_n_sel         = reg_wdata_i[1:0];
  assign wdata_mode          = reg_wdata_i[3:2];
  assign wdata_start         = reg_wdata_i[4];
  assign wdata_band_override = reg_wdata_i[5];
  assign wdata_pump_override = reg_wdata_i[6];
  assign wdata_clear_loss    = reg_wdata_i[1];

  assign ctrl_write   = reg_we_i && (reg_addr_i == ADDR_CTRL) && (wdata_n_sel != N_SEL_NONE);
  assign band_write   = reg_we_i && (reg_addr_i == ADDR_BAND) && (reg_wdata_i[7:4] == 4'd0);
  assign pump_write   = reg_we_i && (reg_addr_i == ADDR_PUMP) && (reg_wdata_i >= 8'(CODE_MIN)) &&
                        (reg_wdata_i <= 8'(CODE_MAX));
  assign status_write = reg_we_i && (reg_addr_i == ADDR_STATUS);

  assign mode_d      = ctrl_write ? wdata_mode : ctrl_mode_q;
  assign park_write  = ctrl_write && !mode_active(wdata_mode);
  assign start_write = ctrl_write && wdata_start && mode_active(wdata_mode);

  always_ff @(posedge clk_ref_i or negedge rst_n) begin
    if (!rst_n) begin
      ctrl_n_sel_q         <= N_SEL_RESET;
      ctrl_mode_q          <= MODE_DOUBLE;
      ctrl_band_override_q <= 1'b0;
      ctrl_pump_override_q <= 1'b0;
      band_override_q      <= '0;
      pump_override_q      <= 6'(CODE_RESET);
    end else begin
      if (ctrl_write) begin
        ctrl_n_sel_q         <= wdata_n_sel;
        ctrl_mode_q          <= wdata_mode;
        ctrl_band_override_q <= wdata_band_override;
        ctrl_pump_override_q <= wdata_pump_override;
      end
      if (band_write) begin
        band_override_q <= reg_wdata_i[3:0];
      end
      if (pump_write) begin
        pump_override_q <= reg_wdata_i[5:0];
      end
    end
  end

  function automatic logic mode_active(logic [1:0] mode);
    return (mode == MODE_CONVENTIONAL) || (mode == MODE_DOUBLE);
  endfunction

  // SEQUENCER STATE
  state_e                 state_q, state_d;
  logic [TimerWidth-1:0]  timer_q, timer_d;
  logic                   bias_done_q, bias_done_d;
  logic                   closing_q, closing_d;        // RELEASE after the preset let go

  // Settings taken when a calibration starts
  logic [1:0]             n_sel_q, n_sel_d;
  logic                   cal_band_override_q, cal_band_override_d;
  logic [3:0]             cal_band_q, cal_band_d;
  logic                   cal_pump_override_q, cal_pump_override_d;
  logic [5:0]             cal_pump_q, cal_pump_d;

  // Band search and pick
  logic [1:0]             search_bit_q, search_bit_d;
  logic [3:0]             search_band_q, search_band_d;
  logic [CountWidth-1:0]  rise_start_q, rise_start_d;
  logic [CountWidth-1:0]  fall_start_q, fall_start_d;
  logic [3:0]             pick_base_q, pick_base_d;
  logic                   pick_second_q, pick_second_d;  // candidate b+1
  logic                   pick_high_q, pick_high_d;      // counting at 0.65 VDD
  logic [FitWidth-1:0]    low_count_q, low_count_d;
  logic [3:0]             kept_band_q, kept_band_d;
  logic [FitWidth-1:0]    kept_low_q, kept_low_d;
  logic [FitWidth-1:0]    kept_high_q, kept_high_d;
  logic signed [RoomWidth-1:0] kept_room_q, kept_room_d;

  // Trim results and status
  logic [5:0]             trim_code_q, trim_code_d;
  logic [7:0]             gain_q, gain_d;
  logic                   cal_done_q, cal_done_d;
  logic                   cal_fail_q, cal_fail_d;
  logic                   loss_q, loss_d;
  logic [3:0]             band_q, band_d;
  logic [5:0]             pump_code_q, pump_code_d;

  // COUNTS
  logic [CountWidth-1:0]  rise_count, fall_count;
  logic [FitWidth-1:0]    fit_count;
  logic [3:0]             trial_band, search_result, pick_band;
  logic                   pick_last, pick_keep;
  logic signed [RoomWidth-1:0] room_low, room_high, room, room_kept;
  logic [FitWidth-1:0]    fit_diff;

  assign rise_count    = fb_rise - rise_start_q;
  assign fall_count    = fb_fall - fall_start_q;
  assign fit_count     = FitWidth'(rise_count) + FitWidth'(fall_count);
  assign trial_band    = search_band_q | (4'b1000 >> search_bit_q);
  assign search_result = (rise_count >= SearchTarget) ? trial_band : search_band_q;
  assign pick_band     = pick_base_q + {3'b000, pick_second_q};
  assign pick_last     = cal_band_override_q || pick_second_q;

  // Room of the candidate counted, at the end of its 0.65 VDD count
  assign room_low   = FitTarget - RoomWidth'(low_count_q);
  assign room_high  = RoomWidth'(fit_count) - FitTarget;
  assign room       = (room_low < room_high) ? room_low : room_high;
  assign pick_keep  = !pick_second_q || (room > kept_room_q);
  assign room_kept  = pick_keep ? room : kept_room_q;

  assign fit_diff = kept_high_q - kept_low_q;

  // TRIM DIVIDER
  // code = round(TRIM_CONSTANT / diff) = floor((2 TRIM_CONSTANT + diff) / (2 diff))
  logic                     divide_start, divide_done;
  logic [DividendWidth-1:0] quotient;

  hueds_divider #(
    .DividendWidth(DividendWidth),
    .DivisorWidth (DivisorWidth)
  ) u_divider (
    .clk_i     (clk_ref_i),
    .rst_ni    (rst_n),
    .start_i   (divide_start),
    .dividend_i(DividendWidth'(2 * TRIM_CONSTANT) + DividendWidth'(fit_diff)),
    .divisor_i ({fit_diff, 1'b0}),
    .done_o    (divide_done),
    .quotient_o(quotient)
  );

  // A zero difference never reaches the divider and takes the top code.
  logic [5:0] trim_value;
  logic [7:0] gain_value;

  assign trim_value = (fit_diff == '0)                         ? 6'(CODE_MAX) :
                      (quotient < DividendWidth'(CODE_MIN))    ? 6'(CODE_MIN) :
                      (quotient > DividendWidth'(CODE_MAX))    ? 6'(CODE_MAX) : quotient[5:0];
  assign gain_value = (fit_diff > FitWidth'(8'hff)) ? 8'hff : fit_diff[7:0];

  // LOCK DETECTOR
  logic lock_clear, lock_found, false_lock, lock_loss;

  assign lock_clear = (state_q == StRelease) && !closing_q && (timer_q == SettleLast);

  hueds_lock #(
    .CountWidth(CountWidth)
  ) u_lock (
    .clk_i       (clk_ref_i),
    .rst_ni      (rst_n),
    .clear_i     (lock_clear),
    .acquire_i   (state_q == StAcquire),
    .locked_i    (state_q == StLocked),
    .fb_rise_i   (fb_rise),
    .overlap_i   (overlap_pulse),
    .lock_o      (lock_found),
    .false_lock_o(false_lock),
    .loss_o      (lock_loss)
  );

  // SEQUENCER
  always_comb begin
    state_d             = state_q;
    timer_d             = timer_q + 1'b1;
    bias_done_d         = bias_done_q;
    closing_d           = closing_q;
    n_sel_d             = n_sel_q;
    cal_band_override_d = cal_band_override_q;
    cal_band_d          = cal_band_q;
    cal_pump_override_d = cal_pump_override_q;
    cal_pump_d          = cal_pump_q;
    search_bit_d        = search_bit_q;
    search_band_d       = search_band_q;
    rise_start_d        = rise_start_q;
    fall_start_d        = fall_start_q;
    pick_base_d         = pick_base_q;
    pick_second_d       = pick_second_q;
    pick_high_d         = pick_high_q;
    low_count_d         = low_count_q;
    kept_band_d         = kept_band_q;
    kept_low_d          = kept_low_q;
    kept_high_d         = kept_high_q;
    kept_room_d         = kept_room_q;
    trim_code_d         = trim_code_q;
    gain_d              = gain_q;
    cal_done_d          = cal_done_q;
    cal_fail_d          = cal_fail_q;
    band_d              = band_q;
    pump_code_d         = pump_code_q;
    divide_start        = 1'b0;
    loss_d              = loss_q && !(status_write && wdata_clear_loss);

    case (state_q)
      StIdle, StLocked, StFail: timer_d = timer_q;
      default: ;
    endcase

    case (state_q)
      StIdle: ;

      StBias: begin
        if (timer_q == BiasLast) begin
          timer_d     = '0;
          bias_done_d = 1'b1;
          state_d     = StPreset;
        end
      end

      StPreset: begin
        if (timer_q == PresetLast) begin
          timer_d = '0;
          if (cal_band_override_q) begin
            pick_base_d   = cal_band_q;
            pick_second_d = 1'b0;
            pick_high_d   = 1'b0;
            state_d       = StPick;
          end else begin
            state_d       = StSearch;
          end
        end
      end

      // Keep a band bit while the band still reaches the target at 0.5 VDD.
      StSearch: begin
        band_d = trial_band;
        if (timer_q == SearchStart) begin
          rise_start_d = fb_rise;
        end else if (timer_q == SearchEnd) begin
          timer_d       = '0;
          search_band_d = search_result;
          if (search_bit_q == 2'd3) begin
            pick_base_d   = (search_result == 4'd15) ? 4'd14 : search_result;
            pick_second_d = 1'b0;
            pick_high_d   = 1'b0;
            state_d       = StPick;
          end else begin
            search_bit_d = search_bit_q + 1'b1;
          end
        end
      end

      // Count both edges at 0.35 and then 0.65 VDD, and keep the candidate with more room.
      StPick: begin
        band_d = pick_band;
        if (timer_q == FitStart) begin
          rise_start_d = fb_rise;
          fall_start_d = fb_fall;
        end else if (timer_q == FitEnd) begin
          timer_d = '0;
          if (!pick_high_q) begin
            low_count_d = fit_count;
            pick_high_d = 1'b1;
          end else begin
            pick_high_d = 1'b0;
            if (pick_keep) begin
              kept_band_d = pick_band;
              kept_low_d  = low_count_q;
              kept_high_d = fit_count;
              kept_room_d = room;
            end
            if (!pick_last) begin
              pick_second_d = 1'b1;
            end else if (room_kept < 0) begin
              cal_fail_d = 1'b1;
              state_d    = StFail;
            end else begin
              state_d    = StTrim;
            end
          end
        end
      end

      StTrim: begin
        band_d       = kept_band_q;
        divide_start = (timer_q == '0) && (fit_diff != '0);
        if ((fit_diff == '0) || divide_done) begin
          trim_code_d = trim_value;
          gain_d      = gain_value;
          pump_code_d = cal_pump_override_q ? cal_pump_q : trim_value;
          cal_done_d  = 1'b1;
          closing_d   = 1'b0;
          timer_d     = '0;
          state_d     = StRelease;
        end
      end

      // Preset at 0.5 VDD with the divider held, then let go of both and enable the PFDs.
      StRelease: begin
        if (!closing_q && (timer_q == SettleLast)) begin
          closing_d = 1'b1;
          timer_d   = '0;
        end else if (closing_q && (timer_q == EnableLast)) begin
          closing_d = 1'b0;
          timer_d   = '0;
          state_d   = StAcquire;
        end
      end

      StAcquire: begin
        if (lock_found) begin
          state_d = StLocked;
        end else if (false_lock) begin
          timer_d = '0;
          state_d = StRelease;
        end else if (timer_q == AcquireLast) begin
          timer_d = '0;
          state_d = StPreset;
        end
      end

      StLocked: begin
        if (lock_loss) begin
          loss_d  = 1'b1;
          timer_d = '0;
          state_d = StRelease;
        end
      end

      StFail: ;

      default: begin
        timer_d = '0;
        state_d = StBias;
      end
    endcase

    // Start and park writes, in any state
    if (start_write && bias_done_q) begin
      timer_d   = '0;
      closing_d = 1'b0;
      state_d   = StPreset;
    end else if (start_write && (state_q == StIdle)) begin
      timer_d = '0;
      state_d = StBias;
    end
    if (park_write) begin
      timer_d   = '0;
      closing_d = 1'b0;
      state_d   = StIdle;
    end

    // Calibration start, after BIAS, after an acquisition time-out or on a start write
    if ((state_d == StPreset) && (state_q != StPreset || timer_d == '0)) begin
      n_sel_d             = ctrl_write ? wdata_n_sel : ctrl_n_sel_q;
      cal_band_override_d = ctrl_write ? wdata_band_override : ctrl_band_override_q;
      cal_band_d          = band_override_q;
      cal_pump_override_d = ctrl_write ? wdata_pump_override : ctrl_pump_override_q;
      cal_pump_d          = pump_override_q;
      search_bit_d        = '0;
      search_band_d       = '0;
      cal_done_d          = 1'b0;
      cal_fail_d          = 1'b0;
      band_d              = cal_band_override_d ? band_override_q : 4'b1000;
    end
  end

  always_ff @(posedge clk_ref_i or negedge rst_n) begin
    if (!rst_n) begin
      state_q             <= StBias;
      timer_q             <= '0;
      bias_done_q         <= 1'b0;
      closing_q           <= 1'b0;
      n_sel_q             <= N_SEL_RESET;
      cal_band_override_q <= 1'b0;
      cal_band_q          <= '0;
      cal_pump_override_q <= 1'b0;
      cal_pump_q          <= 6'(CODE_RESET);
      search_bit_q        <= '0;
      search_band_q       <= '0;
      rise_start_q        <= '0;
      fall_start_q        <= '0;
      pick_base_q         <= '0;
      pick_second_q       <= 1'b0;
      pick_high_q         <= 1'b0;
      low_count_q         <= '0;
      kept_band_q         <= '0;
      kept_low_q          <= '0;
      kept_high_q         <= '0;
      kept_room_q         <= '0;
      trim_code_q         <= 6'(CODE_RESET);
      gain_q              <= '0;
      cal_done_q          <= 1'b0;
      cal_fail_q          <= 1'b0;
      loss_q              <= 1'b0;
      band_q              <= 4'b1000;
      pump_code_q         <= 6'(CODE_RESET);
    end else begin
      state_q             <= state_d;
      timer_q             <= timer_d;
      bias_done_q         <= bias_done_d;
      closing_q           <= closing_d;
      n_sel_q             <= n_sel_d;
      cal_band_override_q <= cal_band_override_d;
      cal_band_q          <= cal_band_d;
      cal_pump_override_q <= cal_pump_override_d;
      cal_pump_q          <= cal_pump_d;
      search_bit_q        <= search_bit_d;
      search_band_q       <= search_band_d;
      rise_start_q        <= rise_start_d;
      fall_start_q        <= fall_start_d;
      pick_base_q         <= pick_base_d;
      pick_second_q       <= pick_second_d;
      pick_high_q         <= pick_high_d;
      low_count_q         <= low_count_d;
      kept_band_q         <= kept_band_d;
      kept_low_q          <= kept_low_d;
      kept_high_q         <= kept_high_d;
      kept_room_q         <= kept_room_d;
      trim_code_q         <= trim_code_d;
      gain_q              <= gain_d;
      cal_done_q          <= cal_done_d;
      cal_fail_q          <= cal_fail_d;
      loss_q              <= loss_d;
      band_q              <= band_d;
      pump_code_q         <= pump_code_d;
    end
  end

  // ANALOG CONTROLS
  // Every control leaves a flop, so that no decode glitch reaches a preset gate or an enable.
  logic       closed_d, preset_en_d, fb_hold_d;
  logic [1:0] preset_sel_d;
  logic [3:0] pfd_en_d;
  logic       pump2_en_d, pump_x2_d;
  logic       preset_en_q, fb_hold_q, fb_reset_q, locked_q;
  logic [1:0] preset_sel_q;
  logic [3:0] pfd_en_q;
  logic       pump2_en_q, pump_x2_q;
  logic [1:0] pfd_off_q, pfd_off_d;  // cycles since the enables fell, saturating

  localparam logic [1:0] PfdOffDone = 2'(PFD_OFF_WAIT);

  always_comb begin
    closed_d     = 1'b0;
    preset_en_d  = 1'b1;
    preset_sel_d = PRESET_MID;
    fb_hold_d    = 1'b1;

    case (state_d)
      StIdle: preset_en_d = 1'b0;
      StPreset, StSearch: fb_hold_d = 1'b0;
      StPick: begin
        fb_hold_d    = 1'b0;
        preset_sel_d = pick_high_d ? PRESET_HIGH : PRESET_LOW;
      end
      StRelease: begin
        preset_en_d = !closing_d;
        fb_hold_d   = !closing_d;
      end
      StAcquire, StLocked: begin
        closed_d    = 1'b1;
        preset_en_d = 1'b0;
        fb_hold_d   = 1'b0;
      end
      default: ;
    endcase

    pfd_en_d   = 4'b0000;
    pump2_en_d = 1'b0;
    pump_x2_d  = 1'b0;
    if (closed_d && (mode_d == MODE_CONVENTIONAL)) begin
      pfd_en_d  = 4'b0101;
      pump_x2_d = 1'b1;
    end else if (closed_d && (mode_d == MODE_DOUBLE)) begin
      pfd_en_d   = 4'b1111;
      pump2_en_d = 1'b1;
    end
  end

  // Hold fb_reset_o back until every PFD has taken its disable, because the divider's reset acts
  // at once and the PFDs must be off first.
  assign pfd_off_d = (pfd_en_q != 4'b0000) ? 2'd0 :
                     (pfd_off_q == PfdOffDone) ? pfd_off_q : pfd_off_q + 2'd1;

  always_ff @(posedge clk_ref_i or negedge rst_n) begin
    if (!rst_n) begin
      preset_en_q  <= 1'b1;
      preset_sel_q <= PRESET_MID;
      fb_hold_q    <= 1'b1;
      pfd_off_q    <= PfdOffDone;
      pfd_en_q     <= 4'b0000;
      pump2_en_q   <= 1'b0;
      pump_x2_q    <= 1'b0;
      locked_q     <= 1'b0;
    end else begin
      preset_en_q  <= preset_en_d;
      preset_sel_q <= preset_sel_d;
      fb_hold_q    <= fb_hold_d && (pfd_off_d == PfdOffDone);
      pfd_off_q    <= pfd_off_d;
      pfd_en_q     <= pfd_en_d;
      pump2_en_q   <= pump2_en_d;
      pump_x2_q    <= pump_x2_d;
      locked_q     <= (state_d == StLocked);
    end
  end

  // fb_reset_o leaves on the falling edge, half a reference period away from the R0 edge that
  // retimes it in feedback_divider (DR13).
  always_ff @(negedge clk_ref_i or negedge rst_n) begin
    if (!rst_n) begin
      fb_reset_q <= 1'b1;
    end else begin
      fb_reset_q <= fb_hold_q;
    end
  end

  assign locked_o     = locked_q;
  assign cal_fail_o   = cal_fail_q;
  assign band_o       = band_q;
  assign pump_code_o  = pump_code_q;
  assign pump_x2_o    = pump_x2_q;
  assign pfd_en_o     = pfd_en_q;
  assign pump2_en_o   = pump2_en_q;
  assign n_sel_o      = n_sel_q;
  assign fb_reset_o   = fb_reset_q;
  assign preset_en_o  = preset_en_q;
  assign preset_sel_o = preset_sel_q;

  // REGISTER READS
  always_comb begin
    case (reg_addr_i)
      ADDR_CTRL:   reg_rdata_o = {1'b0, ctrl_pump_override_q, ctrl_band_override_q, 1'b0,
                                  ctrl_mode_q, ctrl_n_sel_q};
      ADDR_BAND:   reg_rdata_o = {band_q, band_override_q};
      ADDR_PUMP:   reg_rdata_o = {2'b00, pump_override_q};
      ADDR_STATUS: reg_rdata_o = {state_q, cal_fail_q, cal_done_q, loss_q, locked_q};
      ADDR_TRIM:   reg_rdata_o = {2'b00, trim_code_q};
      ADDR_GAIN:   reg_rdata_o = gain_q;
      default:     reg_rdata_o = 8'h00;
    endcase
  end

endmodule
