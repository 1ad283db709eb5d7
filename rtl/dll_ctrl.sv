// DLL controller

module dll_ctrl
  import dll_ctrl_pkg::*;
(
  input  logic        ck_div,
  input  logic        rst_n,
  input  logic        sleep,
  input  logic [15:0] pd,
  output logic [4:0]  coarse,
  output logic [31:0] fine,
  output logic        line_en,
  output logic        cal,
  output logic        locked,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  input  logic        reg_re,
  output logic [7:0]  reg_rdata
);

  // Reset synchroniser
  logic [1:0] reset_pipe;
  logic       rst_sync_n;

  always_ff @(posedge ck_div or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign rst_sync_n = reset_pipe[1];

  // Sleep catch and synchroniser
  // The catch flop is set asynchronously so that a sleep pulse is kept
  // while ck_div is stopped, and is cleared only once standby has been taken.
  state_t     state_q, state_d;
  logic       sleep_catch;
  logic [1:0] sleep_pipe;
  logic       sleep_sync;

  always_ff @(posedge ck_div or posedge sleep)
    if (sleep) sleep_catch <= 1'b1;
    else if (state_q == ST_IDLE || state_q == ST_STANDBY) sleep_catch <= 1'b0;

  always_ff @(posedge ck_div or negedge rst_sync_n)
    if (!rst_sync_n) sleep_pipe <= 2'b00;
    else             sleep_pipe <= {sleep_pipe[0], sleep_catch};

  assign sleep_sync = sleep_pipe[1];

  // Register and sequencer state
  logic [3:0]  ctrl_q, ctrl_d;
  logic [7:0]  zero_q, zero_d;
  logic [7:0]  gain_q, gain_d;
  logic [7:0]  lockwin_q, lockwin_d;
  logic [5:0]  step_q, step_d;
  logic [4:0]  coarse_q, coarse_d;
  logic [5:0]  fine_q, fine_d;
  logic [31:0] therm_q, therm_d;
  logic [4:0]  acc_q, acc_d;
  logic [5:0]  timer_q, timer_d;
  logic [9:0]  cal_sum_q, cal_sum_d;
  logic [1:0]  sat_last_q, sat_last_d;
  logic [1:0]  slew_last_q, slew_last_d;
  logic [2:0]  slew_run_q, slew_run_d;
  logic        long_q, long_d;
  logic [3:0]  sat_run_q, sat_run_d;
  logic [4:0]  lock_run_q, lock_run_d;
  logic [OUTSIDE_SPAN-1:0] outside_q, outside_d, outside_next;
  sign_t       sign_q, sign_d;
  logic        seen_tap_q, seen_tap_d;
  phase_t      phase_q, phase_d;
  logic [4:0]  first_sample_q, first_sample_d;
  logic [5:0]  probe_sum_q, probe_sum_d;
  logic [4:0]  found_q, found_d;
  logic [5:0]  low_q, low_d;
  logic [5:0]  high_q, high_d;
  logic [5:0]  upper_q, upper_d;
  logic        relay_q, relay_d;
  logic [5:0]  relay_fine_q, relay_fine_d;
  logic        short_window_q, short_window_d;
  logic        keep_codes_q, keep_codes_d;
  logic        search_kept_q, search_kept_d;
  logic        cal_resumed_q, cal_resumed_d;
  logic        armed_q, armed_d;
  logic        gear_q, gear_d;
  logic        waking_q, waking_d;
  logic [5:0]  wake_count_q, wake_count_d;
  logic signed [8:0] travel_q, travel_d;
  logic signed [7:0] move_q, move_d;
  logic        top_q, top_d;
  logic        rescan_q, rescan_d;
  logic        bottom_q;
  logic [1:0]  range_run_q, range_run_d;
  logic        discard_q, discard_d;
  logic        locked_q, locked_d;
  logic        loss_q, loss_d;
  logic        cal_done_q, cal_done_d;
  logic        cal_fail_q, cal_fail_d;
  logic        range_fail_q, range_fail_d;
  logic        line_en_q, cal_q;
  logic [7:0]  rdata_q, rdata_d;

  // Detector register
  // pd settles only about 700 ps before the edge that reads it, which is too
  // little for the count and the tracking step, so it is registered and
  // counted one update later. Every use of the count sees this extra update.
  logic [15:0] pd_q;
  logic [4:0]  count;

  always_ff @(posedge ck_div or negedge rst_sync_n)
    if (!rst_sync_n) pd_q <= 16'h0000;
    else             pd_q <= pd;

  assign count = 5'($countones(pd_q));

  // Tracking step
  logic signed [9:0] error;
  logic [1:0]        saturated;
  logic [1:0]        slewed;
  logic              take_back;
  logic              range_end;
  logic [4:0]        track_coarse;
  logic [5:0]        track_fine;
  logic [4:0]        track_acc;
  logic signed [7:0] track_delta;
  logic [2:0]        shift_q, shift_d;

  // Run in the faster gear after a wake
  // The shift in force is registered, so that the shifter's select comes straight from a flop.
  // The gear never takes the shift below WAKE_SHIFT_MIN, nor above GAIN's own.
  logic [2:0] gear_shift;

  assign gear_shift = gain_d[2:0] > WAKE_GEAR + WAKE_SHIFT_MIN ? gain_d[2:0] - WAKE_GEAR
                    : gain_d[2:0] > WAKE_SHIFT_MIN ? WAKE_SHIFT_MIN : gain_d[2:0];
  assign shift_d    = gear_d ? gear_shift : gain_d[2:0];

  dll_ctrl_track track (
    .count          (count),
    .zero           (zero_q),
    .shift          (shift_q),
    .slew           (gain_q[7:4]),
    .coarse_step    (step_q),
    .coarse         (coarse_q),
    .fine           (fine_q),
    .acc            (acc_q),
    .saturated_last (sat_last_q),
    .slewed_last    (slew_last_q),
    .long_slew      (slew_run_q >= 3'(SLEW_GROW)),
    .long_last      (long_q),
    .error          (error),
    .saturated      (saturated),
    .slewed         (slewed),
    .take_back      (take_back),
    .range_end      (range_end),
    .coarse_next    (track_coarse),
    .fine_next      (track_fine),
    .acc_next       (track_acc),
    .delta          (track_delta)
  );

  // Decode register writes
  logic write_ctrl, write_status, write_coarse, write_fine;
  logic write_zero, write_gain, write_lockwin, write_step;

  assign write_ctrl    = reg_we && reg_addr == ADDR_CTRL;
  assign write_status  = reg_we && reg_addr == ADDR_STATUS;
  assign write_coarse  = reg_we && reg_addr == ADDR_COARSE;
  assign write_fine    = reg_we && reg_addr == ADDR_FINE;
  assign write_zero    = reg_we && reg_addr == ADDR_ZERO;
  assign write_gain    = reg_we && reg_addr == ADDR_GAIN;
  assign write_lockwin = reg_we && reg_addr == ADDR_LOCKWIN;
  assign write_step    = reg_we && reg_addr == ADDR_STEP;

  // Lock window, sample sign and start mode
  logic signed [9:0] window;
  logic              in_window;
  logic [4:0]        hold;
  sign_t             sample_sign;
  logic              search_done;
  logic              found;
  logic [4:0]        found_code;
  logic              input_side;
  logic [5:0]        low_next, high_next;
  logic [5:0]        step_found;
  logic              read_status;
  logic [5:0]        sample_sum;
  logic              at_edge;
  logic [9:0]        cal_total;
  logic              restart;
  logic              rescan;
  logic              wake_over;
  logic              track_only, calibrate, write_enable;
  logic              start_manual, start_track;
  logic [3:0]        write_mode;

  assign track_only   = ctrl_q[CTRL_TRACK];
  assign calibrate    = ctrl_q[CTRL_CALIBRATE];
  assign write_mode   = reg_wdata[3:0];
  assign write_enable = reg_wdata[CTRL_ENABLE];
  assign start_manual = write_ctrl ? reg_wdata[CTRL_MANUAL] : ctrl_q[CTRL_MANUAL];
  assign start_track  = write_ctrl ? reg_wdata[CTRL_TRACK] : ctrl_q[CTRL_TRACK];

  assign window      = $signed({2'b00, lockwin_q[7:4], 4'b0000});
  assign in_window   = error <= window && error >= -window;
  assign hold        = short_window_q ? 5'(RELOCK_HOLD) : {1'b0, lockwin_q[3:0]} + 5'd1;
  assign outside_next = {outside_q[OUTSIDE_SPAN-2:0], !in_window};

  // The search runs before calibration, so it takes its sign from the mid count
  always_comb
    if (count > SEARCH_MID)      sample_sign = SIGN_TAP;
    else if (count < SEARCH_MID) sample_sign = SIGN_INPUT;
    else                         sample_sign = SIGN_NONE;

  // Sum of the two samples at a code, and a reading near an edge but not tap leading
  assign sample_sum = {1'b0, first_sample_q} + {1'b0, count};
  assign at_edge    = !(sign_q == SIGN_TAP && sample_sign == SIGN_TAP) && sample_sum != 6'd0;

  assign cal_total   = cal_sum_q + {5'b0, count};

  // A measuring test reads input leading only when both samples agree on it
  assign input_side = sign_q == SIGN_INPUT && sample_sign == SIGN_INPUT;
  assign low_next   = input_side ? low_q : fine_q;
  assign high_next  = input_side ? fine_q : high_q;
  assign step_found = upper_q - high_next;

  assign read_status = reg_re && reg_addr == ADDR_STATUS;

  // End a wake that moved too far, found no lock or ran into the top of the range
  // Every term comes from a flop, so the decision adds nothing to the count's path.
  assign wake_over = waking_q && state_q == ST_TRACK &&
                     (travel_q >= 9'(WAKE_TRAVEL) || travel_q <= -9'(WAKE_TRAVEL) ||
                      wake_count_q >= 6'(WAKE_UPDATES) || top_q);

  // Sequencer
  always_comb begin
    state_d        = state_q;
    ctrl_d         = ctrl_q;
    zero_d         = zero_q;
    gain_d         = gain_q;
    lockwin_d      = lockwin_q;
    step_d         = step_q;
    coarse_d       = coarse_q;
    fine_d         = fine_q;
    acc_d          = acc_q;
    timer_d        = timer_q;
    cal_sum_d      = cal_sum_q;
    sat_last_d     = 2'b00;
    slew_last_d    = 2'b00;
    slew_run_d     = 3'd0;
    long_d         = 1'b0;
    sat_run_d      = 4'd0;
    lock_run_d     = lock_run_q;
    outside_d      = outside_q;
    sign_d         = sign_q;
    seen_tap_d     = seen_tap_q;
    phase_d        = phase_q;
    first_sample_d = first_sample_q;
    probe_sum_d    = probe_sum_q;
    found_d        = found_q;
    low_d          = low_q;
    high_d         = high_q;
    upper_d        = upper_q;
    relay_d        = 1'b0;
    relay_fine_d   = relay_fine_q;
    short_window_d = short_window_q;
    keep_codes_d   = keep_codes_q;
    search_kept_d  = search_kept_q;
    cal_resumed_d  = cal_resumed_q;
    armed_d        = armed_q;
    gear_d         = gear_q;
    waking_d       = waking_q;
    wake_count_d   = wake_count_q;
    travel_d       = travel_q + 9'(move_q);
    move_d         = 8'sd0;
    top_d          = 1'b0;
    rescan_d       = rescan_q;
    range_run_d    = 2'd0;
    discard_d      = 1'b0;
    locked_d       = locked_q;
    loss_d         = loss_q;
    cal_done_d     = cal_done_q;
    cal_fail_d     = cal_fail_q;
    range_fail_d   = range_fail_q;
    restart        = 1'b0;
    rescan         = 1'b0;
    search_done    = 1'b0;
    found          = 1'b0;
    found_code     = coarse_q;

    case (state_q)
      ST_IDLE, ST_MANUAL: ;

      ST_FILL: begin
        timer_d = timer_q + 6'd1;
        if (timer_q == 6'(FILL_UPDATES - 1)) begin
          timer_d  = 6'd0;
          rescan_d = 1'b0;
          if (track_only && !rescan_q) begin
            state_d      = ST_TRACK;
            acc_d        = ACC_START;
            lock_run_d   = 5'd0;
            keep_codes_d = 1'b1;
          end else begin
            state_d    = ST_SEARCH;
            seen_tap_d = 1'b0;
            phase_d    = PHASE_SCAN;
          end
        end
      end

      // Average 32 counts at the search result with both detector inputs on tap0
      ST_CAL: begin
        timer_d = timer_q + 6'd1;
        if (timer_q >= 6'(CAL_SETTLE)) cal_sum_d = cal_total;
        if (timer_q == 6'(CAL_SETTLE + CAL_SAMPLES - 1)) begin
          timer_d = 6'd0;
          if (cal_total >= 10'(CAL_SUM_MIN) && cal_total <= 10'(CAL_SUM_MAX)) begin
            zero_d        = 8'((cal_total + 10'd1) >> 1);
            cal_done_d    = 1'b1;
            keep_codes_d  = 1'b1;
            search_kept_d = 1'b0;
            cal_resumed_d = 1'b0;
            state_d       = ST_TRACK;
            acc_d         = ACC_START;
            lock_run_d    = 5'd0;
            discard_d     = 1'b1;

            // Follow tracking as a wake when the search came from before a sleep
            if (cal_resumed_q) begin
              waking_d     = 1'b1;
              wake_count_d = 6'd0;
              travel_d     = 9'sd0;
            end
          end else begin
            cal_fail_d    = 1'b1;
            search_kept_d = 1'b0;
            cal_resumed_d = 1'b0;
            state_d       = ST_IDLE;
          end
        end
      end

      // Two settling updates and two samples at every code
      // A move to another coarse code keeps fine for one update and sets it in
      // the next, so that no search step looks like a handover.
      ST_SEARCH: if (relay_q) begin
        fine_d  = relay_fine_q;
        timer_d = 6'd0;
      end else begin
        timer_d = timer_q + 6'd1;
        if (timer_q == 6'd2) begin
          sign_d         = sample_sign;
          first_sample_d = count;
        end
        if (timer_q == 6'd3) begin
          timer_d = 6'd0;
          case (phase_q)

            // Judge the probe at coarse 0
            // A count that rose with the probe's delay lies at the start of the
            // tap-leading band. One that fell lies near one period, just under or
            // just past it, which calibration and the tracking range check decide
            // from coarse 0 and fine 0.
            PHASE_PROBE: begin
              phase_d = PHASE_SCAN;
              if (sample_sum > probe_sum_q) begin
                coarse_d     = coarse_q + 5'd1;
                relay_d      = 1'b1;
                relay_fine_d = 6'd0;
              end else if (sample_sum < probe_sum_q) begin
                fine_d      = 6'd0;
                search_done = 1'b1;
              end else begin
                fine_d       = 6'd0;
                range_fail_d = 1'b1;
                state_d      = ST_IDLE;
              end
            end

            // Judge full fine at coarse 31
            PHASE_FULL: begin
              if (input_side) found = 1'b1;
              else begin
                range_fail_d = 1'b1;
                state_d      = ST_IDLE;
              end
            end

            // Step through the coarse codes
            PHASE_SCAN: begin
              if (input_side && seen_tap_q) begin
                found      = 1'b1;
                found_code = coarse_q - 5'd1;
              end else if (coarse_q == 5'd0 && at_edge) begin
                // Probe the direction of a count that is neither tap leading nor 0
                phase_d     = PHASE_PROBE;
                probe_sum_d = sample_sum;
                fine_d      = PROBE_FINE;
              end else begin
                if (sign_q == sample_sign && sample_sign != SIGN_NONE)
                  seen_tap_d = sample_sign == SIGN_TAP;
                if (coarse_q != 5'd31) coarse_d = coarse_q + 5'd1;
                else if (seen_tap_d) begin
                  phase_d = PHASE_FULL;
                  fine_d  = 6'(FINE_FULL);
                end else begin
                  range_fail_d = 1'b1;
                  state_d      = ST_IDLE;
                end
              end
            end

            // Full fine one code below reads input leading when the lock lies in both codes
            // Otherwise the lock lies in the upper part of the code found, so tracking
            // starts there at full fine.
            PHASE_PAIR: begin
              if (input_side) begin
                phase_d = PHASE_BELOW;
                low_d   = 6'd0;
                high_d  = 6'(FINE_FULL);
                fine_d  = 6'(FINE_FULL / 2);
              end else begin
                coarse_d    = found_q;
                search_done = 1'b1;
              end
            end

            // Bisect fine for the first input-leading code below the code found
            PHASE_BELOW: begin
              low_d  = low_next;
              high_d = high_next;
              fine_d = (low_next + high_next) >> 1;
              if (high_next - low_next <= 6'd1) begin
                upper_d      = high_next;
                phase_d      = PHASE_ABOVE;
                low_d        = 6'd0;
                high_d       = 6'(FINE_FULL);
                coarse_d     = found_q;
                fine_d       = fine_q;
                relay_d      = 1'b1;
                relay_fine_d = 6'(FINE_FULL / 2);
              end
            end

            // Bisect fine at the code found, and take the coarse step as the difference
            PHASE_ABOVE: begin
              low_d  = low_next;
              high_d = high_next;
              fine_d = (low_next + high_next) >> 1;
              if (high_next - low_next <= 6'd1) begin
                fine_d      = high_next;
                search_done = 1'b1;
                if (high_next < upper_q && step_found >= STEP_MIN && step_found <= STEP_MAX)
                  step_d = step_found;
              end
            end

            default: phase_d = PHASE_SCAN;
          endcase
        end

        // Measure the coarse step one code below the code found, if there is one
        if (found) begin
          found_d = found_code;
          if (found_code == 5'd0) begin
            coarse_d    = found_code;
            search_done = 1'b1;
          end else begin
            phase_d  = PHASE_PAIR;
            coarse_d = found_code - 5'd1;
            if (fine_q != 6'(FINE_FULL)) begin
              relay_d      = 1'b1;
              relay_fine_d = 6'(FINE_FULL);
            end
          end
        end

        // Calibrate at the code found, or track on the stored ZERO
        if (search_done) begin
          if (calibrate) begin
            state_d       = ST_CAL;
            cal_sum_d     = 10'd0;
            search_kept_d = 1'b1;
          end else begin
            state_d      = ST_TRACK;
            acc_d        = ACC_START;
            lock_run_d   = 5'd0;
            discard_d    = 1'b1;
            keep_codes_d = 1'b1;
          end
        end
      end

      // The first count after calibration or the search was sampled before the
      // mode or code changed, so that update only refills the detector register.
      // The count after a take-back was sampled on the code that was taken back,
      // and is passed over in the same way.
      ST_TRACK: if (!discard_q) begin
        coarse_d    = track_coarse;
        fine_d      = track_fine;
        acc_d       = track_acc;
        sat_last_d  = take_back ? 2'b00 : saturated;
        slew_last_d = slewed;
        discard_d   = take_back;
        if (|slewed) begin
          slew_run_d = (slew_run_q == 3'd7) ? slew_run_q : slew_run_q + 3'd1;
          long_d     = slew_run_q >= 3'(SLEW_GROW);
        end

        // Qualify lock
        if (in_window) begin
          lock_run_d = (lock_run_q == 5'd31) ? lock_run_q : lock_run_q + 5'd1;
          if (lock_run_q + 5'd1 >= hold) begin
            locked_d       = 1'b1;
            keep_codes_d   = 1'b1;
            short_window_d = 1'b0;
          end
        end else begin
          lock_run_d = 5'd0;
        end

        // Drop lock on repeated counts outside the window
        outside_d = outside_next;
        if (locked_q && $countones(outside_d) >= OUTSIDE_LIMIT) begin
          locked_d   = 1'b0;
          lock_run_d = 5'd0;
        end

        // Drop lock on any slew
        if (|slewed) begin
          locked_d   = 1'b0;
          lock_run_d = 5'd0;
        end

        // Detect loss of lock once the first lock has been seen
        if (|saturated) sat_run_d = (sat_run_q == 4'(LOSS_RUN)) ? sat_run_q : sat_run_q + 4'd1;
        if (range_end || (|saturated && sat_run_q >= 4'(LOSS_RUN - 1))) begin
          locked_d   = 1'b0;
          lock_run_d = 5'd0;
          if (armed_q) loss_d = 1'b1;
        end

        // Fail the range on counts at coarse 0 and fine 0 that ask for a shorter line
        // Past one period the line cannot be shortened, and locking one period
        // further on would put it at two periods.
        if (bottom_q && error < 10'sd0) begin
          range_run_d = range_run_q + 2'd1;
          if (range_run_q + 2'd1 >= 2'(RANGE_RUN)) begin
            range_fail_d = 1'b1;
            state_d      = ST_IDLE;
            locked_d     = 1'b0;
            lock_run_d   = 5'd0;
          end
        end

        // Flag every fall of an armed lock
        if (armed_q && locked_q && !locked_d) loss_d = 1'b1;

        // Requalify lock on a new zero point
        if (write_zero) begin
          locked_d   = 1'b0;
          lock_run_d = 5'd0;
        end
      end

      // Relock from calibrated codes, or from the search's codes for a start without
      // calibration, calibrate again at a finished search, and start anew otherwise
      ST_STANDBY: begin
        if (!sleep_sync) begin
          if (keep_codes_q) begin
            state_d = ST_BLANK;
            timer_d = 6'd0;
          end else if (search_kept_q) begin
            state_d       = ST_CAL;
            timer_d       = 6'd0;
            cal_sum_d     = 10'd0;
            cal_resumed_d = 1'b1;
          end else begin
            restart = 1'b1;
          end
        end
      end

      // Let the line refill before tracking resumes
      ST_BLANK: begin
        timer_d = timer_q + 6'd1;
        if (timer_q == 6'(BLANK_UPDATES - 1)) begin
          timer_d        = 6'd0;
          state_d        = ST_TRACK;
          acc_d          = ACC_START;
          lock_run_d     = 5'd0;
          short_window_d = 1'b1;
          gear_d         = 1'b1;
          waking_d       = 1'b1;
          wake_count_d   = 6'd0;
          travel_d       = 9'sd0;
        end
      end

      default: state_d = ST_IDLE;
    endcase

    // Follow a wake until its first lock
    // A rate change between bursts can leave the held line on the wrong side of
    // the detector's wrap at half a period, where tracking would lock at two
    // periods, so a wake that runs too far or too long searches again.
    if (waking_q && state_q == ST_TRACK) begin
      wake_count_d = (wake_count_q == 6'd63) ? wake_count_q : wake_count_q + 6'd1;
      if (wake_count_q == 6'(GEAR_UPDATES - 1)) gear_d = 1'b0;
      if (!discard_q) begin
        move_d = track_delta;
        top_d  = range_end && coarse_q == 5'd31;
      end
    end
    if (wake_over) begin
      restart = 1'b1;
      rescan  = 1'b1;
    end

    // Enter standby with every code frozen
    if (sleep_sync && state_q != ST_IDLE && state_q != ST_STANDBY) begin
      state_d    = ST_STANDBY;
      coarse_d   = coarse_q;
      fine_d     = fine_q;
      acc_d      = acc_q;
      zero_d     = zero_q;
      locked_d   = 1'b0;
      lock_run_d = 5'd0;
      timer_d    = 6'd0;
      armed_d    = 1'b0;
      gear_d     = 1'b0;
      waking_d   = 1'b0;
      relay_d    = 1'b0;
    end

    // Arm loss of lock at the first lock, which also ends the wake
    if (locked_d && !locked_q) begin
      armed_d  = 1'b1;
      gear_d   = 1'b0;
      waking_d = 1'b0;
    end

    // Apply register writes
    if (write_ctrl) begin
      ctrl_d   = write_mode;
      rescan   = 1'b0;
      rescan_d = 1'b0;
      restart  = write_enable;
      if (!write_enable) begin
        state_d  = ST_IDLE;
        locked_d = 1'b0;
      end
    end
    // Clear only the flag that was read, so that a loss set in the same update survives
    if (write_status || read_status) loss_d = loss_d && !loss_q;
    if ((write_coarse || write_fine) && (state_q == ST_IDLE || state_q == ST_MANUAL)) begin
      if (write_coarse) coarse_d = 5'(reg_wdata);
      if (write_fine)   fine_d = (reg_wdata > 8'(FINE_FULL)) ? 6'(FINE_FULL) : 6'(reg_wdata);
    end
    if (write_zero)    zero_d    = reg_wdata;
    if (write_gain)    gain_d    = reg_wdata;
    if (write_lockwin) lockwin_d = reg_wdata;
    if (write_step)    step_d    = 6'(reg_wdata);

    // Start or restart the sequence
    if (restart) begin
      timer_d        = 6'd0;
      locked_d       = 1'b0;
      lock_run_d     = 5'd0;
      short_window_d = 1'b0;
      armed_d        = 1'b0;
      gear_d         = 1'b0;
      waking_d       = 1'b0;
      relay_d        = 1'b0;
      search_kept_d  = 1'b0;
      cal_resumed_d  = 1'b0;
      if (rescan) begin
        rescan_d     = 1'b1;
        keep_codes_d = 1'b0;
        cal_done_d   = 1'b0;
      end
      if (write_ctrl) begin
        loss_d       = 1'b0;
        cal_done_d   = 1'b0;
        cal_fail_d   = 1'b0;
        range_fail_d = 1'b0;
      end
      if (start_manual) begin
        state_d = ST_MANUAL;
      end else begin
        state_d = ST_FILL;
        if (!start_track || rescan) begin
          coarse_d = 5'd0;
          fine_d   = 6'd0;
        end
      end

      // Hold a start requested during sleep in standby until the release
      if (sleep_sync) state_d = ST_STANDBY;
    end

    // A new start or a stop keeps no codes for a wake
    if (write_ctrl) begin
      keep_codes_d  = 1'b0;
      search_kept_d = 1'b0;
      cal_resumed_d = 1'b0;
    end

    // Decode fine to thermometer
    for (int i = 0; i < 32; i++) therm_d[i] = 6'(i) < fine_d;

    // Read back
    case (reg_addr)
      ADDR_CTRL:    rdata_d = {4'b0, ctrl_q};
      ADDR_STATUS:  rdata_d = {state_q, range_fail_q, cal_fail_q, cal_done_q, loss_q, locked};
      ADDR_COARSE:  rdata_d = {3'b0, coarse_q};
      ADDR_FINE:    rdata_d = {2'b0, fine_q};
      ADDR_ZERO:    rdata_d = zero_q;
      ADDR_GAIN:    rdata_d = gain_q;
      ADDR_LOCKWIN: rdata_d = lockwin_q;
      ADDR_STEP:    rdata_d = {2'b0, step_q};
      default:      rdata_d = 8'h00;
    endcase
  end

  always_ff @(posedge ck_div or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state_q        <= ST_IDLE;
      ctrl_q         <= CTRL_RESET;
      zero_q         <= ZERO_RESET;
      gain_q         <= GAIN_RESET;
      lockwin_q      <= LOCKWIN_RESET;
      step_q         <= STEP_RESET;
      shift_q        <= GAIN_RESET[2:0];
      coarse_q       <= 5'd0;
      fine_q         <= 6'd0;
      therm_q        <= 32'd0;
      acc_q          <= ACC_START;
      timer_q        <= 6'd0;
      cal_sum_q      <= 10'd0;
      sat_last_q     <= 2'b00;
      slew_last_q    <= 2'b00;
      slew_run_q     <= 3'd0;
      long_q         <= 1'b0;
      sat_run_q      <= 4'd0;
      lock_run_q     <= 5'd0;
      outside_q      <= '0;
      sign_q         <= SIGN_NONE;
      seen_tap_q     <= 1'b0;
      phase_q        <= PHASE_SCAN;
      first_sample_q <= 5'd0;
      probe_sum_q    <= 6'd0;
      found_q        <= 5'd0;
      low_q          <= 6'd0;
      high_q         <= 6'd0;
      upper_q        <= 6'd0;
      relay_q        <= 1'b0;
      relay_fine_q   <= 6'd0;
      short_window_q <= 1'b0;
      keep_codes_q   <= 1'b0;
      search_kept_q  <= 1'b0;
      cal_resumed_q  <= 1'b0;
      armed_q        <= 1'b0;
      gear_q         <= 1'b0;
      waking_q       <= 1'b0;
      wake_count_q   <= 6'd0;
      travel_q       <= 9'sd0;
      move_q         <= 8'sd0;
      top_q          <= 1'b0;
      rescan_q       <= 1'b0;
      bottom_q       <= 1'b0;
      range_run_q    <= 2'd0;
      discard_q      <= 1'b0;
      locked_q       <= 1'b0;
      loss_q         <= 1'b0;
      cal_done_q     <= 1'b0;
      cal_fail_q     <= 1'b0;
      range_fail_q   <= 1'b0;
      line_en_q      <= 1'b0;
      cal_q          <= 1'b0;
      rdata_q        <= 8'h00;
    end else begin
      state_q        <= state_d;
      ctrl_q         <= ctrl_d;
      zero_q         <= zero_d;
      gain_q         <= gain_d;
      lockwin_q      <= lockwin_d;
      step_q         <= step_d;
      shift_q        <= shift_d;
      coarse_q       <= coarse_d;
      fine_q         <= fine_d;
      therm_q        <= therm_d;
      acc_q          <= acc_d;
      timer_q        <= timer_d;
      cal_sum_q      <= cal_sum_d;
      sat_last_q     <= state_d == ST_TRACK ? sat_last_d : 2'b00;
      slew_last_q    <= state_d == ST_TRACK ? slew_last_d : 2'b00;
      slew_run_q     <= state_d == ST_TRACK ? slew_run_d : 3'd0;
      long_q         <= state_d == ST_TRACK ? long_d : 1'b0;
      sat_run_q      <= state_d == ST_TRACK ? sat_run_d : 4'd0;
      lock_run_q     <= lock_run_d;
      outside_q      <= locked_d && state_d == ST_TRACK ? outside_d : '0;
      sign_q         <= sign_d;
      seen_tap_q     <= seen_tap_d;
      phase_q        <= phase_d;
      first_sample_q <= first_sample_d;
      probe_sum_q    <= probe_sum_d;
      found_q        <= found_d;
      low_q          <= low_d;
      high_q         <= high_d;
      upper_q        <= upper_d;
      relay_q        <= relay_d;
      relay_fine_q   <= relay_fine_d;
      short_window_q <= short_window_d;
      keep_codes_q   <= keep_codes_d;
      search_kept_q  <= search_kept_d;
      cal_resumed_q  <= cal_resumed_d;
      armed_q        <= armed_d;
      gear_q         <= gear_d;
      waking_q       <= waking_d;
      wake_count_q   <= wake_count_d;
      travel_q       <= travel_d;
      move_q         <= move_d;
      top_q          <= top_d;
      rescan_q       <= rescan_d;
      bottom_q       <= coarse_q == 5'd0 && fine_q == 6'd0;
      range_run_q    <= state_d == ST_TRACK ? range_run_d : 2'd0;
      discard_q      <= discard_d;
      locked_q       <= locked_d;
      loss_q         <= loss_d;
      cal_done_q     <= cal_done_d;
      cal_fail_q     <= cal_fail_d;
      range_fail_q   <= range_fail_d;
      line_en_q      <= state_d != ST_IDLE && state_d != ST_STANDBY;
      cal_q          <= state_d == ST_CAL;
      rdata_q        <= rdata_d;
    end

  // Outputs
  assign coarse    = coarse_q;
  assign fine      = therm_q;
  assign line_en   = line_en_q;
  assign cal       = cal_q;
  assign locked    = locked_q & ~sleep_catch;
  assign reg_rdata = rdata_q;

endmodule
