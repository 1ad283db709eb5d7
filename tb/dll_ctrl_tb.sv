// DLL controller testbench

`timescale 1ps/1ps

module dll_ctrl_tb;
  import dll_ctrl_pkg::*;

  logic        ck_div = 1'b0;
  logic        rst_n;
  logic        sleep = 1'b0;
  logic [15:0] pd;
  logic [4:0]  coarse;
  logic [31:0] fine;
  logic        line_en;
  logic        cal;
  logic        locked;
  logic [3:0]  reg_addr = 4'h0;
  logic [7:0]  reg_wdata = 8'h00;
  logic        reg_we = 1'b0;
  logic        reg_re = 1'b0;
  logic [7:0]  reg_rdata;

  dll_ctrl dut (.*);

  // Hand-set line and detector
  logic [15:0] hand_pd;

  dll_loop_model model (
    .ck_div     (ck_div),
    .coarse     (coarse),
    .fine       (fine),
    .line_en    (line_en),
    .cal        (cal),
    .step_units (dut.step_q),
    .pd         (hand_pd)
  );

  // Line and detector fitted to one corner
  real         fit_period_ps = 250.0;
  real         line_delay_ps;
  logic        line_running;
  logic [15:0] fit_pd;
  bit          use_fit = 1'b0;

  dll_line_model line (
    .coarse     (coarse),
    .fine       (fine),
    .line_en    (line_en),
    .step_units (dut.step_q),
    .check      (use_fit),
    .delay_ps   (line_delay_ps),
    .running    (line_running)
  );

  dll_detector_model detector (
    .ck_div    (ck_div),
    .period_ps (fit_period_ps),
    .delay_ps  (line_delay_ps),
    .running   (line_running),
    .cal       (cal),
    .pd        (fit_pd)
  );

  assign pd = use_fit ? fit_pd : hand_pd;

  // Controller clock at one eighth of the input rate
  // A stopped clock finishes its high phase and stays low.
  bit clock_run = 1'b1;

  always begin
    #(4.0 * model.period_ps);
    if (clock_run || ck_div) ck_div = ~ck_div;
  end

  // Case bookkeeping
  int    cases_passed = 0;
  int    cases_failed = 0;
  int    case_failures;
  string case_name;

  // Count bad codes and steps over the whole case, across every restart in it
  int code_errors = 0;

  task automatic begin_case(input string name);
    case_name     = name;
    case_failures = 0;
    model.errors  = 0;
    line.errors   = 0;
    code_errors   = 0;
    $display("case %s", name);
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      case_failures++;
      $display("  FAIL %s", what);
    end
  endtask

  task automatic end_case();
    if (model.errors != 0) check(1'b0, $sformatf("model saw %0d bad codes", model.errors));
    if (line.errors != 0) check(1'b0, $sformatf("line model saw %0d bad codes or steps", line.errors));
    if (code_errors != 0) check(1'b0, $sformatf("%0d code range or step errors", code_errors));
    if (case_failures == 0) begin
      cases_passed++;
      $display("  pass");
    end else begin
      cases_failed++;
      $display("  %0d checks failed", case_failures);
    end
  endtask

  // Bus and clock helpers
  task automatic updates(input int n);
    repeat (n) @(posedge ck_div);
    #1;
  endtask

  task automatic write_reg(input logic [3:0] addr, input logic [7:0] data);
    @(negedge ck_div);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ck_div);
    reg_we = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] addr, output logic [7:0] data);
    @(negedge ck_div);
    reg_addr = addr;
    reg_re   = 1'b1;
    @(negedge ck_div);
    reg_re = 1'b0;
    data   = reg_rdata;
  endtask

  function automatic int units();
    return $countones(fine);
  endfunction

  // Figures of whichever line and detector drive pd
  function automatic real phase_error_ps();
    return use_fit ? line_delay_ps - fit_period_ps : model.phase_error_ps;
  endfunction

  function automatic real code_delay_ps();
    return use_fit ? line.code_delay(coarse, $countones(fine)) : model.code_delay_ps;
  endfunction

  function automatic real fine_unit_ps();
    return use_fit ? line.fine_unit_ps : model.fine_unit_ps;
  endfunction

  // Delay of any code, and the mean fine unit of one coarse code
  function automatic real delay_at(input int coarse_code, input int units);
    if (use_fit) return line.code_delay(5'(coarse_code), units);
    return model.delay0_ps + coarse_code * model.coarse_step_ps + units * model.fine_unit_ps;
  endfunction

  function automatic real unit_at(input int coarse_code);
    return (delay_at(coarse_code, 32) - delay_at(coarse_code, 0)) / 32.0;
  endfunction

  // Carry from one coarse code down to the next in units of the lower code, rounded
  function automatic int carry_units(input int coarse_code);
    if (coarse_code < 1) coarse_code = 1;
    return $rtoi((delay_at(coarse_code, 0) - delay_at(coarse_code - 1, 0)) / unit_at(coarse_code - 1) + 0.5);
  endfunction

  function automatic int sampled_count();
    return $countones(pd);
  endfunction

  // Phase error at which the count equals ZERO
  // Count k holds between the k-th and (k+1)-th threshold, so its phase error is taken in the middle of that
  // step, and a fractional ZERO is interpolated between the steps either side.
  function automatic real target_ps();
    real sorted [16];
    real swap;
    real zero;
    real lower, upper;
    int  step;
    if (!use_fit) return model.median_threshold();
    foreach (sorted[i]) sorted[i] = detector.threshold_ps[i];
    for (int i = 0; i < 16; i++)
      for (int j = 0; j < 15 - i; j++)
        if (sorted[j] > sorted[j + 1]) begin
          swap          = sorted[j];
          sorted[j]     = sorted[j + 1];
          sorted[j + 1] = swap;
        end
    zero = dut.zero_q / 16.0;
    if (zero < 1.0) zero = 1.0;
    if (zero > 15.0) zero = 15.0;
    step  = $rtoi(zero);
    if (step > 14) step = 14;
    lower = (sorted[step - 1] + sorted[step]) / 2.0;
    upper = (sorted[step] + sorted[step + 1]) / 2.0;
    return -(lower + (upper - lower) * (zero - step));
  endfunction

  function automatic real distance_ps(input real target);
    real difference = phase_error_ps() - target;
    return difference < 0.0 ? -difference : difference;
  endfunction

  // Check the codes at every update
  // Codes are read on the falling edge, half an update after they change, and
  // GAIN and STEP are kept from the edge before, when the step was computed.
  bit     have_last = 1'b0;
  int     last_coarse;
  int     last_units;
  int     last_shift;
  int     last_slew;
  int     last_step;
  real    last_delay_ps;
  state_t last_state;

  function automatic void code_error(input string what);
    code_errors++;
    $display("  code error: %s", what);
  endfunction

  always @(negedge ck_div) begin
    int  units_now;
    int  coarse_change;
    int  fine_change;
    int  code_change;
    int  bound;
    real delay_now_ps;
    real miss;
    if ((^{coarse, fine}) === 1'bx || (^dut.fine_q) === 1'bx) begin
      have_last = 1'b0;
    end else begin
      units_now    = $countones(fine);
      delay_now_ps = code_delay_ps();

      // Range of the fine register and its thermometer code
      if (dut.fine_q > 6'd32 || units_now != int'(dut.fine_q))
        code_error($sformatf("fine register %0d against %0d thermometer units", dut.fine_q, units_now));

      // Tracking steps
      if (have_last && last_state == ST_TRACK && dut.state_q == ST_TRACK) begin
        coarse_change = int'(coarse) - last_coarse;
        fine_change   = units_now - last_units;
        code_change   = coarse_change * last_step + fine_change;
        bound         = (16 >> last_shift) + 1;
        if (2 * last_slew > bound) bound = 2 * last_slew;
        if (coarse_change < -1 || coarse_change > 1)
          code_error($sformatf("coarse moved from %0d to %0d in one update", last_coarse, coarse));
        if (code_change > bound || code_change < -bound)
          code_error($sformatf("step of %0d units from coarse %0d fine %0d, at most %0d allowed",
                               code_change, last_coarse, last_units, bound));
        if ((code_change > 0 && delay_now_ps <= last_delay_ps) ||
            (code_change < 0 && delay_now_ps >= last_delay_ps))
          code_error($sformatf("step of %0d units from coarse %0d fine %0d moved the delay by %.2f ps",
                               code_change, last_coarse, last_units, delay_now_ps - last_delay_ps));

        // A handover must move the line the commanded way, within 2 units of the lower code
        if (coarse_change != 0) begin
          miss = (delay_now_ps - last_delay_ps) / unit_at(coarse_change > 0 ? last_coarse : int'(coarse))
                 - code_change;
          if (code_change == 0 || miss > 2.0 || miss < -2.0)
            code_error($sformatf("handover of %0d units from coarse %0d fine %0d to coarse %0d fine %0d with STEP %0d moved the line %.2f units off",
                                 code_change, last_coarse, last_units, coarse, units_now, last_step, miss));
        end
      end

      // Search steps
      // The search moves coarse by at most two codes, and never coarse and fine in opposite directions.
      if (have_last && last_state == ST_SEARCH && dut.state_q == ST_SEARCH) begin
        coarse_change = int'(coarse) - last_coarse;
        fine_change   = units_now - last_units;
        if (coarse_change < -2 || coarse_change > 2 || coarse_change * fine_change < 0 ||
            (coarse_change != 0 && (coarse_change > 0) != (delay_now_ps > last_delay_ps)) ||
            (coarse_change == 0 && fine_change != 0 && (fine_change > 0) != (delay_now_ps > last_delay_ps)))
          code_error($sformatf("search stepped from coarse %0d fine %0d to coarse %0d fine %0d",
                               last_coarse, last_units, coarse, units_now));
      end

      have_last     = 1'b1;
      last_coarse   = int'(coarse);
      last_units    = units_now;
      last_shift    = int'(dut.shift_q);
      last_slew     = dut.gain_q[7:4] == 4'd0 ? 1 : int'(dut.gain_q[7:4]);
      last_step     = int'(dut.step_q);
      last_delay_ps = delay_now_ps;
      last_state    = dut.state_q;
    end
  end

  // Reset the controller and put the model back to its defaults
  task automatic restart(input real period_ps, input real delay0_ps = 140.0,
                         input real offset_ps = 0.0, input int seed = 1,
                         input real spread_ps = 1.0, input bit asleep = 1'b0);
    rst_n                = 1'b0;
    sleep                = asleep;
    reg_we               = 1'b0;
    clock_run            = 1'b1;
    model.period_ps      = period_ps;
    model.delay0_ps      = delay0_ps;
    model.coarse_step_ps = 12.0;
    model.fine_unit_ps   = 0.5;
    model.spread_ps      = spread_ps;
    model.offset_ps      = offset_ps;
    model.skew_ps        = 0.0;
    model.drift_ps       = 0.0;
    model.path_skew_ps   = 0.0;
    model.forced_count   = -1;
    model.have_last      = 1'b0;
    model.in_use         = 1'b1;
    model.draw(seed);
    use_fit              = 1'b0;
    have_last            = 1'b0;
    fit_period_ps        = period_ps;
    line.drift_ps        = 0.0;
    line.refresh();
    updates(3);
    @(negedge ck_div) rst_n = 1'b1;
    updates(3);
  endtask

  // Track-only start from written codes
  // As the loop bench does, STEP is written with the line's carry into the start code.
  task automatic track_from(input int coarse_code, input int fine_code,
                            input logic [7:0] zero = 8'h80, input logic [7:0] gain = GAIN_RESET,
                            input logic [7:0] lockwin = LOCKWIN_RESET);
    write_reg(ADDR_COARSE, 8'(coarse_code));
    write_reg(ADDR_FINE, 8'(fine_code));
    write_reg(ADDR_ZERO, zero);
    write_reg(ADDR_GAIN, gain);
    write_reg(ADDR_LOCKWIN, lockwin);
    write_reg(ADDR_STEP, 8'(carry_units(coarse_code)));
    write_reg(ADDR_CTRL, 8'h05);
  endtask

  task automatic wait_state(input state_t state, input int limit, output int waited);
    waited = 0;
    while (dut.state_q != state && waited < limit) begin
      updates(1);
      waited++;
    end
  endtask

  task automatic wait_lock(input int limit, output int waited);
    waited = 0;
    while (!locked && waited < limit) begin
      updates(1);
      waited++;
    end
  endtask

  // Measure the tracked phase error over a hold period
  task automatic hold_lock(input int n, input real target_ps, input real tolerance_ps);
    real sum_ps = 0.0;
    int  dropped = 0;
    int  outside = 0;
    real mean_ps;
    int  window;
    int  difference;
    window = 16 * int'(dut.lockwin_q[7:4]);
    for (int i = 0; i < n; i++) begin
      updates(1);
      sum_ps += phase_error_ps();
      if (!locked) dropped++;
      difference = sampled_count() * 16 - int'(dut.zero_q);
      if (difference > window || -difference > window) outside++;
    end
    mean_ps = sum_ps / n;
    $display("  held %0d updates, mean phase error %.2f ps (target %.2f ps), %0d outside window",
             n, mean_ps, target_ps, outside);
    check(dropped == 0, $sformatf("locked dropped in %0d of %0d updates", dropped, n));
    check(outside == 0, $sformatf("count left the window in %0d updates", outside));
    check(mean_ps > target_ps - tolerance_ps && mean_ps < target_ps + tolerance_ps,
          $sformatf("mean phase error %.2f ps", mean_ps));
  endtask

  // Track from a fixed start under a forced count
  task automatic forced_track(input int coarse_code, input int fine_code, input int forced,
                              input logic [7:0] gain = 8'h44);
    int waited;
    model.forced_count = forced;
    track_from(coarse_code, fine_code, 8'h80, gain);
    wait_state(ST_TRACK, 10, waited);
    check(dut.state_q == ST_TRACK, "track-only start did not reach tracking");
  endtask

  task automatic expect_codes(input int coarse_code, input int fine_code, input string when);
    check(coarse == 5'(coarse_code) && units() == fine_code,
          $sformatf("%s: coarse %0d fine %0d, expected %0d and %0d",
                    when, coarse, units(), coarse_code, fine_code));
  endtask

  // Read one corner's fit into the line and detector models
  // The fit package refuses a missing, doubled, misplaced, unknown, wrongly
  // sized or garbled key, so that a bad file fails the case instead of
  // running on defaults.
  int fit_lock_coarse;
  int fit_lock_fine;

  task automatic load_fit(input string corner, output bit ok);
    string path;
    path = {"tests/cases/fit_", corner, ".txt"};
    ok   = dll_fit_pkg::load(path, corner) == 0;
    check(ok, $sformatf("%s holds %0d faults", path, dll_fit_pkg::faults));
    if (!ok) return;
    fit_lock_coarse = dll_fit_pkg::lock_coarse;
    fit_lock_fine   = dll_fit_pkg::lock_fine;
    line.refresh();
    detector.refresh();
  endtask

  // Drive pd from one corner's fitted line and detector
  task automatic use_corner(input string corner, output bit ok);
    load_fit(corner, ok);
    use_fit      = ok;
    have_last    = 1'b0;
    model.in_use = !ok;
  endtask

  // Cases
  task automatic case_reset();
    int waited;
    begin_case("reset in tracking clears codes and flags at once");
    restart(250.0);
    check(coarse == 5'd0 && fine == 32'd0 && !line_en && !cal && !locked && reg_rdata == 8'h00,
          "codes or flags not cleared after reset");
    track_from(9, 10, 8'h70);
    wait_lock(100, waited);
    check(locked && line_en, "no lock before the reset");
    #1000 rst_n = 1'b0;
    #1 check(coarse == 5'd0 && fine == 32'd0 && !line_en && !cal && !locked,
             "reset during tracking not immediate");
    updates(2);
    @(negedge ck_div) rst_n = 1'b1;
    updates(3);
    check(dut.state_q == ST_IDLE && !line_en && dut.zero_q == ZERO_RESET, "controller not idle after reset");
    end_case();
  endtask

  task automatic case_registers();
    logic [7:0] data;
    logic [7:0] expected [8] = '{8'h00, 8'h00, 8'h00, 8'h00, 8'h80, 8'h44, 8'h3f, 8'h15};
    begin_case("register reset values and writes");
    restart(250.0);
    for (int addr = 0; addr < 8; addr++) begin
      read_reg(4'(addr), data);
      check(data == expected[addr], $sformatf("register %0d reads %h, expected %h", addr, data, expected[addr]));
    end
    write_reg(ADDR_COARSE, 8'd21);
    write_reg(ADDR_FINE, 8'd40);
    write_reg(ADDR_ZERO, 8'h5a);
    write_reg(ADDR_GAIN, 8'h37);
    write_reg(ADDR_LOCKWIN, 8'h43);
    write_reg(ADDR_STEP, 8'd22);
    read_reg(ADDR_COARSE, data);
    check(data == 8'd21 && coarse == 5'd21, "COARSE write");
    read_reg(ADDR_FINE, data);
    check(data == 8'd32 && fine == '1, "FINE write above full scale not clamped");
    read_reg(ADDR_ZERO, data);
    check(data == 8'h5a, "ZERO write");
    read_reg(ADDR_GAIN, data);
    check(data == 8'h37, "GAIN write");
    read_reg(ADDR_LOCKWIN, data);
    check(data == 8'h43, "LOCKWIN write");
    read_reg(ADDR_STEP, data);
    check(data == 8'd22, "coarse step write");
    check(!line_en, "line enabled while idle");
    end_case();
  endtask

  task automatic case_track_lock();
    int waited;
    begin_case("track-only start 3 ps off locks and holds");
    restart(250.0);
    track_from(9, 10);
    $display("  start phase error %.2f ps", model.phase_error_ps);
    wait_lock(100, waited);
    $display("  locked after %0d updates at coarse %0d fine %0d", waited, coarse, units());
    check(locked, "no lock within 100 updates");
    hold_lock(64, model.median_threshold(), 0.5);
    end_case();
  endtask

  task automatic case_constant(input int offset);
    int start;
    begin_case($sformatf("constant error of %0d counts", offset));
    restart(250.0);
    forced_track(10, 16, 8 + offset);
    start = units();
    updates(15);
    check(!locked, "locked before 16 updates in the window");
    updates(1);
    check(locked, "not locked after 16 updates in the window");
    $display("  fine %0d -> %0d after 16 updates", start, units());
    check(units() == start + (offset > 0 ? 3 : -3),
          "fine did not move by 3 units in 16 updates at GAIN shift 4");
    check(coarse == 5'd10, "coarse moved");
    end_case();
  endtask

  task automatic case_slew();
    begin_case("saturated count slews and takes back its blind step");
    restart(250.0);
    forced_track(10, 8, 16);
    updates(1);
    expect_codes(10, 9, "first saturated update");
    updates(1);
    expect_codes(10, 13, "second saturated update");
    updates(1);
    expect_codes(10, 17, "third saturated update");
    model.forced_count = 15;
    updates(1);
    expect_codes(10, 21, "last count 16 in the detector register");
    check(dut.acc_q == 5'd0, "accumulator moved while slewing");
    updates(1);
    expect_codes(10, 17, "take-back on the first count 15");
    updates(1);
    expect_codes(10, 17, "count of the taken-back code passed over");
    updates(1);
    expect_codes(10, 17, "first integrated count 15");
    updates(1);
    expect_codes(10, 18, "second integrated count 15");
    model.forced_count = 0;
    updates(1);
    expect_codes(10, 18, "last count 15 in the detector register");
    updates(1);
    expect_codes(10, 18, "first count 0");
    updates(1);
    expect_codes(10, 14, "second count 0");
    end_case();
  endtask

  task automatic case_slew_overshoot();
    begin_case("slew that lands past the linear range takes back its blind step");
    restart(250.0);
    forced_track(10, 20, 0);
    updates(1);
    expect_codes(10, 20, "first count 0 integrates");
    updates(1);
    expect_codes(10, 16, "second count 0 slews");
    updates(1);
    expect_codes(10, 12, "blind slew");
    model.forced_count = 16;
    updates(1);
    expect_codes(10, 8, "last count 0 in the detector register");
    updates(1);
    expect_codes(10, 12, "take-back on a count of 16");
    updates(1);
    expect_codes(10, 12, "count of the taken-back code passed over");
    updates(1);
    expect_codes(10, 13, "first count 16 after the take-back integrates");
    updates(1);
    expect_codes(10, 17, "second count 16 slews");
    end_case();
  endtask

  task automatic case_slew_grow();
    begin_case("slew doubles after 4 slews in a row and takes back the doubled step");
    restart(250.0);
    forced_track(10, 0, 16);
    updates(1);
    expect_codes(10, 1, "first saturated update");
    for (int i = 1; i <= 4; i++) begin
      updates(1);
      expect_codes(10, 1 + 4 * i, $sformatf("slew %0d", i));
    end
    model.forced_count = 15;
    updates(1);
    expect_codes(10, 25, "fifth slew of 8 units, taken blind");
    updates(1);
    expect_codes(10, 17, "take-back of 8 units on the first count 15");
    updates(1);
    expect_codes(10, 17, "count of the taken-back code passed over");
    end_case();
  endtask

  task automatic case_slew_zero();
    begin_case("slew field 0 steps one unit");
    restart(250.0);
    forced_track(10, 8, 16, 8'h04);
    updates(2);
    expect_codes(10, 10, "second saturated update");
    updates(1);
    expect_codes(10, 11, "third saturated update");
    end_case();
  endtask

  task automatic case_handover();
    logic [7:0] data;
    int waited;
    begin_case("coarse handover at both ends of fine");
    restart(250.0);
    forced_track(10, 30, 9, 8'h40);
    updates(2);
    expect_codes(10, 32, "rising to full fine");
    updates(1);
    expect_codes(11, 33 - int'(dut.step_q), "handover up");
    restart(250.0);
    forced_track(10, 2, 7, 8'h40);
    updates(2);
    expect_codes(10, 0, "falling to fine 0");
    updates(1);
    expect_codes(9, int'(dut.step_q) - 1, "handover down");

    // Saturate at coarse 31 before and after the first lock
    restart(250.0);
    forced_track(31, 31, 9, 8'h40);
    updates(3);
    expect_codes(31, 32, "rising at coarse 31");
    updates(20);
    read_reg(ADDR_STATUS, data);
    check(!data[1] && !data[0], "loss of lock or lock at the top of the range before the first lock");
    restart(250.0);
    forced_track(31, 28, 8, 8'h40);
    wait_lock(20, waited);
    check(locked, "no lock at coarse 31 fine 28");
    model.forced_count = 9;
    updates(8);
    expect_codes(31, 32, "rising at coarse 31 after the lock");
    read_reg(ADDR_STATUS, data);
    check(data[1] && !data[0], "no loss of lock at the top of the range after the lock");
    end_case();
  endtask

  task automatic case_loss();
    int waited;
    logic [7:0] data;
    begin_case("loss of lock armed at the first lock, set by every fall of lock, cleared by a read or a write only");
    restart(250.0);

    // Saturate before the first lock
    model.forced_count = 0;
    track_from(9, 10);
    updates(16);
    read_reg(ADDR_STATUS, data);
    check(!data[1], "loss of lock set before the first lock");
    model.forced_count = -1;
    wait_lock(100, waited);
    check(locked, "no lock before the test");
    read_reg(ADDR_STATUS, data);
    check(!data[1], "loss of lock set by the slews before the first lock");

    // Saturate after it, forcing just after an edge, so that the first slew drops lock
    updates(1);
    model.forced_count = 0;
    updates(2);
    check(locked, "lock lost before the first slew");
    check(!dut.loss_q, "loss of lock flagged before lock fell");
    updates(1);
    check(!locked, "lock kept through a slew");
    check(dut.loss_q, "no loss of lock when a slew dropped lock");
    read_reg(ADDR_STATUS, data);
    check(data[1] && !data[0], "STATUS does not show loss of lock after the slew");
    check(!dut.loss_q, "reading STATUS did not clear loss of lock");

    // Read STATUS in the update in which 8 saturated counts set the flag again, which must not clear it
    waited = 0;
    while (dut.sat_run_q != 4'(LOSS_RUN - 1) && waited < 20) begin
      updates(1);
      waited++;
    end
    check(!dut.loss_q, "loss of lock set again before 8 saturated counts");
    @(negedge ck_div);
    reg_addr = ADDR_STATUS;
    reg_re   = 1'b1;
    @(negedge ck_div);
    reg_re = 1'b0;
    check(!reg_rdata[1] && dut.loss_q, $sformatf("read in the setting update: STATUS %h, flag %b", reg_rdata, dut.loss_q));

    // Clear by a write, set again by 8 more saturated counts
    write_reg(ADDR_STATUS, 8'h00);
    check(!dut.loss_q, "STATUS write did not clear loss of lock");
    updates(8);
    check(dut.loss_q, "no loss of lock after 8 more saturated counts");

    // The next lock keeps the flag, and only the read that reports it clears it
    model.forced_count = -1;
    wait_lock(100, waited);
    check(locked, "no relock after the saturated counts");
    updates(4);
    read_reg(ADDR_STATUS, data);
    check(data[0] && data[1], $sformatf("STATUS %h after the relock, expected locked and loss of lock", data));
    read_reg(ADDR_STATUS, data);
    check(data[0] && !data[1], $sformatf("STATUS %h on the second read, expected locked alone", data));
    end_case();
  endtask

  // Force one detector sample, and return once the controller has acted on it
  task automatic outlier(input int forced);
    model.forced_count = forced;
    updates(1);
    model.forced_count = -1;
    updates(1);
  endtask

  task automatic case_window_outliers();
    int waited;
    logic [7:0] data;
    begin_case("counts outside the window, 2 in 8 updates keep lock, 3 drop it and set loss of lock");
    restart(250.0);
    track_from(9, 10);
    wait_lock(100, waited);
    check(locked, "no lock before the test");

    // Unsaturated outliers, so that no slew can act
    outlier(15);
    updates(2);
    outlier(1);
    updates(2);
    check(locked, "lock dropped on 2 outliers 4 updates apart");
    outlier(15);
    check(locked, "lock dropped on 2 outliers in the last 8 updates");
    outlier(1);
    check(!locked, "lock kept on 3 outliers in the last 8 updates");
    read_reg(ADDR_STATUS, data);
    check(data[1], "3 outliers in the last 8 updates did not set loss of lock");
    wait_lock(40, waited);
    $display("  lock qualified again %0d updates later", waited);
    check(locked, "no lock after the outliers");
    end_case();
  endtask

  // Lock on one corner's fit, then raise the gain and step the phase so that the loop cycles
  task automatic case_gain_cycle(input string corner, input logic [7:0] gain);
    int  waited;
    int  fell = -1;
    int  slews = 0;
    int  low;
    int  high;
    int  relocked = 0;
    real error_low_ps = 1.0e9;
    real error_high_ps = -1.0e9;
    int  count_low = 16;
    int  count_high = 0;
    bit  fitted;
    begin_case($sformatf("%s fit, lock, then GAIN %h and a 2 ps step make the loop cycle", corner, gain));
    restart(250.0);
    use_corner(corner, fitted);
    if (!fitted) begin
      end_case();
      return;
    end
    track_from(fit_lock_coarse, fit_lock_fine);
    wait_lock(100, waited);
    check(locked, "no lock before the gain step");
    write_reg(ADDR_GAIN, gain);
    line.drift_ps = 2.0;
    line.refresh();

    // Let the cycle build up, then watch it for 32 updates
    for (int i = 0; i < 32; i++) begin
      if (fell < 0) slews += |dut.slewed;
      updates(1);
      if (!locked && fell < 0) fell = i + 1;
    end
    if (fell < 0) $display("  lock still high 32 updates after the write, after %0d slews", slews);
    else $display("  lock fell %0d updates after the write, after %0d slews", fell, slews);
    check(fell >= 0, "lock kept as the cycle built up");
    low  = units();
    high = units();
    for (int i = 0; i < 32; i++) begin
      updates(1);
      relocked += locked;
      if (units() < low) low = units();
      if (units() > high) high = units();
      if (phase_error_ps() < error_low_ps) error_low_ps = phase_error_ps();
      if (phase_error_ps() > error_high_ps) error_high_ps = phase_error_ps();
      if (sampled_count() < count_low) count_low = sampled_count();
      if (sampled_count() > count_high) count_high = sampled_count();
    end
    $display("  next 32 updates: fine %0d to %0d, phase error %.2f to %.2f ps, count %0d to %0d, locked in %0d",
             low, high, error_low_ps, error_high_ps, count_low, count_high, relocked);
    check(high - low > 2, "the loop did not cycle");
    check(relocked == 0, $sformatf("locked high in %0d updates of the cycle", relocked));
    end_case();
  endtask

  task automatic case_cal_fail(input real offset_ps);
    int waited;
    logic [7:0] data;
    begin_case($sformatf("calibration cannot succeed, arbiter offset %.0f ps", offset_ps));
    restart(250.0, 140.0, offset_ps);
    write_reg(ADDR_CTRL, 8'h03);
    wait_state(ST_CAL, 300, waited);
    $display("  search stopped at coarse %0d after %0d updates", coarse, waited);
    check(cal, "cal not raised");
    updates(6);
    $display("  calibration count %0d", model.count);
    wait_state(ST_IDLE, 50, waited);
    updates(1);
    read_reg(ADDR_STATUS, data);
    check(data[3] && !data[2], "calibration failure not flagged");
    check(!cal && !line_en && dut.state_q == ST_IDLE, "sequencer did not stop");
    check(dut.zero_q == 8'h80, "ZERO changed by a failed calibration");
    end_case();
  endtask

  // Cold start from the search through calibration to lock
  task automatic case_cold(input string name, input real period_ps, input real delay0_ps,
                           input int stop_code, input int step_units = int'(STEP_RESET),
                           input real offset_ps = 0.0, input real spread_ps = 1.0,
                           input real path_skew_ps = 0.0);
    int waited;
    int search_updates;
    int total;
    int zero_found;
    int zero_coarse0 = 0;
    logic [7:0] data;
    begin_case(name);
    restart(period_ps, delay0_ps, offset_ps, 1, spread_ps);
    model.path_skew_ps = path_skew_ps;
    write_reg(ADDR_CTRL, 8'h03);

    // Search
    wait_state(ST_CAL, 300, search_updates);
    $display("  search stopped at coarse %0d fine %0d after %0d updates, STEP %0d", coarse, units(),
             search_updates, dut.step_q);
    check(coarse == 5'(stop_code), $sformatf("search stopped at coarse %0d, expected %0d", coarse, stop_code));
    check(dut.step_q == 6'(step_units), $sformatf("STEP %0d, expected %0d", dut.step_q, step_units));

    // Calibration at the code found
    zero_found = model.count_of(1'b1);
    for (int i = 0; i < 16; i++) zero_coarse0 += model.threshold_ps[i] > path_skew_ps;
    wait_state(ST_TRACK, 60, waited);
    total = search_updates + waited;
    $display("  calibrated ZERO %.4f after %0d updates (%0d counts at coarse 0 fine 0)",
             dut.zero_q / 16.0, total, zero_coarse0);
    check(dut.zero_q == 8'(16 * zero_found), $sformatf("ZERO %h, expected %0d counts", dut.zero_q, zero_found));

    // Lock
    wait_lock(312 - total, waited);
    total += waited;
    $display("  cold lock after %0d updates (%.0f ns) at coarse %0d fine %0d",
             total, total * 8.0 * period_ps / 1000.0, coarse, units());
    check(locked, "no cold lock within 312 updates");
    hold_lock(32, 0.0, 0.5);
    read_reg(ADDR_STATUS, data);
    check(data[2], "calibration done not flagged");
    check(!data[1], "loss of lock set by a clean cold start");
    end_case();
  endtask

  // Release sleep and expect a whole cold start, or calibration alone after a finished search
  task automatic wake_to_lock(input int stop_code, input bit search_kept = 1'b0);
    int waited = 0;
    bit searched = 1'b0;
    bit calibrated = 1'b0;
    logic [7:0] data;
    @(negedge ck_div) sleep = 1'b0;
    while (!locked && waited < 312) begin
      updates(1);
      waited++;
      searched   |= dut.state_q == ST_SEARCH;
      calibrated |= dut.state_q == ST_CAL;
    end
    $display("  locked %0d updates after the release at coarse %0d fine %0d", waited, coarse, units());
    if (search_kept) check(!searched && calibrated, "wake did not calibrate again at the search result");
    else check(searched && calibrated, "wake did not run the search and calibration again");
    check(locked, "no lock within 312 updates of the release");
    check(coarse == 5'(stop_code), $sformatf("locked at coarse %0d, expected %0d", coarse, stop_code));
    read_reg(ADDR_STATUS, data);
    check(data[2], "calibration done not flagged");
    hold_lock(32, 0.0, 0.5);
  endtask

  task automatic case_sleep_in_measurement();
    int waited = 0;
    begin_case("sleep during the step measurement before the first lock");
    restart(250.0, 140.2);
    write_reg(ADDR_CTRL, 8'h03);
    while (!(dut.state_q == ST_SEARCH && dut.phase_q == PHASE_BELOW) && waited < 300) begin
      updates(1);
      waited++;
    end
    updates(6);
    $display("  asleep at coarse %0d fine %0d, state %0d", coarse, units(), dut.state_q);
    check(dut.state_q == ST_SEARCH && dut.phase_q == PHASE_BELOW, "not in the measurement before sleep");
    @(negedge ck_div) sleep = 1'b1;
    updates(10);
    check(dut.state_q == ST_STANDBY && !line_en, "standby not entered with the line gated");
    wake_to_lock(9);
    check(dut.step_q == 6'd24, $sformatf("STEP %0d after the wake, expected 24", dut.step_q));
    end_case();
  endtask

  task automatic case_sleep_through_reset();
    int enabled = 0;
    begin_case("sleep high through reset release");
    restart(250.0, 140.2, 0.0, 1, 1.0, 1'b1);
    write_reg(ADDR_CTRL, 8'h03);
    for (int i = 0; i < 8; i++) begin
      updates(1);
      enabled += line_en;
    end
    check(enabled == 0, $sformatf("line enabled in %0d updates while asleep", enabled));
    check(dut.state_q == ST_STANDBY, "start during sleep not held in standby");
    wake_to_lock(9);
    end_case();
  endtask

  // Release sleep and expect a relock from the codes held in standby
  task automatic wake_from_codes(input int stop_code);
    int waited = 0;
    bit searched = 1'b0;
    @(negedge ck_div) sleep = 1'b0;
    while (!locked && waited < 37) begin
      updates(1);
      waited++;
      searched |= dut.state_q == ST_SEARCH || dut.state_q == ST_CAL;
    end
    $display("  locked %0d updates after the release at coarse %0d fine %0d", waited, coarse, units());
    check(!searched, "wake ran the search or calibration again");
    check(locked, "no lock within 37 updates (120 ns at 2.5 GHz) of the release");
    check(coarse == 5'(stop_code), $sformatf("locked at coarse %0d, expected %0d", coarse, stop_code));
    hold_lock(32, 0.0, 0.5);
  endtask

  // Sleep before the first lock, then wake
  // Codes are kept once calibration is done and the search result once the search is, so a sleep in tracking
  // wakes into a relock and a sleep in calibration into a new calibration.
  task automatic case_sleep_before_lock(input string when, input state_t state, input int delay);
    int waited;
    begin_case($sformatf("sleep during %s before the first lock", when));
    restart(250.0, 140.2);
    write_reg(ADDR_CTRL, 8'h03);
    wait_state(state, 300, waited);
    updates(delay);
    $display("  asleep at coarse %0d fine %0d, state %0d", coarse, units(), dut.state_q);
    check(dut.state_q == state && !locked, "not in the expected state before sleep");
    @(negedge ck_div) sleep = 1'b1;
    updates(4);
    check(dut.state_q == ST_STANDBY && !line_en && !cal, "standby not entered with the line gated and cal low");
    updates(6);
    if (state == ST_TRACK) wake_from_codes(9);
    else wake_to_lock(9, state == ST_CAL);
    end_case();
  endtask

  task automatic case_phase_step(input real step_ps);
    int waited;
    begin_case($sformatf("phase step of %.0f ps in lock", step_ps));
    restart(250.0, 140.2);
    track_from(9, 4);
    wait_lock(100, waited);
    check(locked, "no lock before the step");
    model.drift_ps = step_ps;
    updates(1);
    waited = 1;
    while (waited < 40 && distance_ps(model.median_threshold()) > 0.5) begin
      updates(1);
      waited++;
    end
    $display("  back within 0.5 ps of the target after %0d updates", waited);
    check(waited < 40, "phase step not corrected within 40 updates");
    updates(16);
    hold_lock(32, model.median_threshold(), 0.5);
    end_case();
  endtask

  // Track-only start off lock on one corner's fit, as the transistor loop starts
  task automatic case_corner_start(input string corner, input int offset);
    int waited;
    int low;
    int high;
    int dropped = 0;
    int moved = 0;
    int near = 0;
    int start_coarse;
    int start_fine;
    int held_coarse;
    real sum_ps = 0.0;
    real mean_ps;
    bit fitted;
    begin_case($sformatf("%s fit, track-only start %0d units off", corner, offset));
    restart(250.0);
    use_corner(corner, fitted);
    if (!fitted) begin
      end_case();
      return;
    end
    for (int i = 0; i < 16; i++) near += detector.threshold_ps[i] > -1.0 && detector.threshold_ps[i] < 1.0;
    $display("  unit %.3f ps, %.1f counts/ps within 1 ps, lock code coarse %0d fine %0d",
             fine_unit_ps(), near / 2.0, fit_lock_coarse, fit_lock_fine);

    // Start from the same delay one code over where the offset leaves the fine range
    start_coarse = fit_lock_coarse;
    start_fine   = fit_lock_fine + offset;
    if (start_fine < 0 && start_coarse > 0) begin
      start_fine += carry_units(start_coarse);
      start_coarse--;
    end else if (start_fine > 32 && start_coarse < 31) begin
      start_fine -= carry_units(start_coarse + 1);
      start_coarse++;
    end
    track_from(start_coarse, start_fine, 8'h80, GAIN_RESET, {LOCKWIN_RESET[7:4], 4'h3});
    wait_state(ST_TRACK, 10, waited);
    $display("  start phase error %.2f ps", phase_error_ps());
    wait_lock(60, waited);
    $display("  locked after %0d updates at coarse %0d fine %0d", waited, coarse, units());
    check(locked, "no lock within 60 updates");

    // Hold lock with the code still
    low         = units();
    high        = units();
    held_coarse = coarse;
    for (int i = 0; i < 32; i++) begin
      updates(1);
      sum_ps += phase_error_ps();
      dropped += !locked;
      moved += coarse != 5'(held_coarse);
      if (units() < low) low = units();
      if (units() > high) high = units();
    end
    mean_ps = sum_ps / 32.0;
    $display("  held 32 updates: fine %0d to %0d, mean phase error %.2f ps (target %.2f ps)",
             low, high, mean_ps, target_ps());
    check(dropped == 0, $sformatf("locked dropped in %0d of 32 updates", dropped));
    check(moved == 0, "coarse moved while locked");
    check(high - low <= 2, $sformatf("fine moved over %0d units while locked", high - low));
    check(mean_ps > target_ps() - fine_unit_ps() && mean_ps < target_ps() + fine_unit_ps(),
          $sformatf("mean phase error %.2f ps", mean_ps));
    end_case();
  endtask

  // Cold start with calibration on one corner's fit
  task automatic case_cold_fit(input string corner, input real period_ps);
    int waited;
    int search_updates;
    bit fitted;
    logic [7:0] data;
    begin_case($sformatf("%s fit, cold start at %.1f GHz", corner, 1000.0 / period_ps));
    restart(period_ps);
    use_corner(corner, fitted);
    if (!fitted) begin
      end_case();
      return;
    end
    write_reg(ADDR_CTRL, 8'h03);
    wait_state(ST_CAL, 300, search_updates);
    $display("  search stopped at coarse %0d fine %0d after %0d updates, delay(0,0) %.1f ps, STEP %0d against a carry of %0d",
             coarse, units(), search_updates, line.code_delay(5'd0, 0), dut.step_q, carry_units(coarse));
    wait_lock(312 - search_updates, waited);
    waited += search_updates;
    read_reg(ADDR_STATUS, data);
    $display("  cold lock after %0d updates (%.0f ns) at coarse %0d fine %0d, phase error %.2f ps",
             waited, waited * 8.0 * period_ps / 1000.0, coarse, units(), phase_error_ps());
    check(locked, "no cold lock within 312 updates");
    check(data[2], "calibration done not flagged");
    check(!data[1], "loss of lock set before the first lock");
    check(distance_ps(target_ps()) < 2.0, $sformatf("locked %.2f ps from one period", phase_error_ps()));
    hold_lock(32, target_ps(), fine_unit_ps());
    read_reg(ADDR_STATUS, data);
    check(!data[1], "loss of lock set by a clean cold start");
    end_case();
  endtask

  // Sweep the line's carry and start delay at 4 GHz
  // Where the lock lies in two codes, the measured STEP must lie within one unit of the carry.
  task automatic case_step_sweep();
    int waited;
    int measured = 0;
    int wrong = 0;
    int starts = 0;
    int carry;
    begin_case("cold start at 4.0 GHz, carries of 18 to 24 units, STEP within one unit of the carry where measured");
    for (int units = 18; units <= 24; units += 2)
      for (int offset = 0; offset < 4; offset++) begin
        restart(250.0, 130.2 + 2.3 * offset);
        model.coarse_step_ps = 0.5 * units;
        write_reg(ADDR_CTRL, 8'h03);
        wait_state(ST_CAL, 300, waited);
        carry = carry_units(coarse);
        starts++;
        if (dut.step_q != STEP_RESET) measured++;
        if (dut.step_q != STEP_RESET && (int'(dut.step_q) > carry + 1 || int'(dut.step_q) < carry - 1)) begin
          wrong++;
          $display("  carry %0d, delay(0,0) %.1f ps: STEP %0d", carry, model.delay0_ps, dut.step_q);
        end
        wait_lock(200, waited);
        if (!locked) begin
          wrong++;
          $display("  carry %0d, delay(0,0) %.1f ps: no lock", carry, model.delay0_ps);
        end
      end
    $display("  %0d of %0d starts measured STEP, %0d wrong or unlocked", measured, starts, wrong);
    check(wrong == 0, "STEP measured more than one unit off the carry, or no lock");
    check(measured >= starts / 4, "too few starts measured STEP");
    end_case();
  endtask

  // A carry of 28 units lies outside what the fine range can cover, so STEP keeps its value
  task automatic case_step_refused();
    int waited;
    int tested = 0;
    begin_case("cold start at 4.0 GHz, carry of 28 units, STEP refused");
    restart(250.0, 150.2);
    model.coarse_step_ps = 14.0;
    write_reg(ADDR_CTRL, 8'h03);
    while (dut.state_q != ST_CAL && waited < 300) begin
      updates(1);
      waited++;
      tested += dut.state_q == ST_SEARCH && dut.phase_q == PHASE_ABOVE;
    end
    $display("  search stopped at coarse %0d fine %0d, STEP %0d, %0d updates at the code found", coarse, units(),
             dut.step_q, tested);
    check(tested > 0, "no bisection ran");
    check(dut.step_q == STEP_RESET, $sformatf("STEP %0d, expected the reset value", dut.step_q));

    // Stop before tracking, which would hand over with a STEP 7 units off the carry
    write_reg(ADDR_CTRL, 8'h00);
    end_case();
  endtask

  // Sweep the shortest line delay up to one period at 4 GHz
  task automatic case_sweep_short();
    int waited;
    int wrong = 0;
    begin_case("cold start at 4.0 GHz, delay(0,0) from 230 to 249 ps");
    for (int delay = 230; delay <= 249; delay++) begin
      restart(250.0, real'(delay) + 0.2);
      write_reg(ADDR_CTRL, 8'h03);
      wait_state(ST_TRACK, 300, waited);
      wait_lock(200, waited);
      if (!locked || model.phase_error_ps > 2.0 || model.phase_error_ps < -2.0) begin
        wrong++;
        $display("  delay(0,0) %0d ps: locked %b at coarse %0d fine %0d, error %.2f ps",
                 delay, locked, coarse, units(), model.phase_error_ps);
      end
    end
    $display("  %0d of 20 starts missed lock at one period", wrong);
    check(wrong == 0, "cold start locked away from one period");
    end_case();
  endtask

  // Sweep the longest line delay down to one period at 2.5 GHz
  task automatic case_sweep_long();
    int waited;
    int wrong = 0;
    begin_case("cold start at 2.5 GHz, delay(31,32) from 401 to 431 ps");
    for (int delay = 401; delay <= 431; delay += 3) begin
      restart(400.0);
      model.coarse_step_ps = (real'(delay) - 140.0 - 16.0) / 31.0;
      write_reg(ADDR_CTRL, 8'h03);
      wait_state(ST_TRACK, 300, waited);
      wait_lock(200, waited);
      if (!locked || model.phase_error_ps > 2.0 || model.phase_error_ps < -2.0) begin
        wrong++;
        $display("  delay(31,32) %0d ps: locked %b at coarse %0d fine %0d, error %.2f ps",
                 delay, locked, coarse, units(), model.phase_error_ps);
      end
    end
    $display("  %0d of 11 starts missed lock", wrong);
    check(wrong == 0, "cold start did not lock at the top of the range");
    end_case();
  endtask

  // Start a line at or just past one period at 4 GHz
  // A fitted line is moved by its drift, so that delay(0,0) takes the value asked for. The case passes on
  // a range failure with the line gated and no lock, or on a steady lock within one fine unit of the target.
  task automatic case_two_periods(input string corner, input real delay0_ps, input int seed = 1,
                                  input bit must_lock = 1'b0);
    int ever_locked = 0;
    int tracked = 0;
    int waited = 0;
    int first_count = -1;
    int probe_count = -1;
    string label;
    bit fitted;
    logic [7:0] data;
    if (corner != "") label = {corner, " fit"};
    else if (seed == 1) label = "hand-set line";
    else label = $sformatf("hand-set line, seed %0d", seed);
    begin_case($sformatf("%s, cold start at 4.0 GHz, delay(0,0) %.1f ps", label, delay0_ps));
    restart(250.0, delay0_ps, 0.0, seed);
    if (corner != "") begin
      use_corner(corner, fitted);
      if (!fitted) begin
        end_case();
        return;
      end
      line.drift_ps = delay0_ps - line.code_delay(5'd0, 0);
      line.refresh();
    end
    write_reg(ADDR_CTRL, 8'h03);
    while (waited < 400 && !(waited > 8 && dut.state_q == ST_IDLE)) begin
      updates(1);
      waited++;
      if (dut.state_q == ST_SEARCH && dut.timer_q == 6'd3 && coarse == 5'd0) begin
        if (dut.phase_q == PHASE_PROBE) probe_count = dut.count;
        else if (dut.phase_q == PHASE_SCAN) first_count = dut.count;
      end
      ever_locked += locked;
      tracked     += dut.state_q == ST_TRACK;
    end
    updates(1);
    read_reg(ADDR_STATUS, data);
    if (probe_count < 0) $display("  coarse 0 counts %0d, no probe", first_count);
    else $display("  coarse 0 counts %0d at fine 0 and %0d at fine %0d", first_count, probe_count, PROBE_FINE);
    $display("  after %0d updates: state %0d, coarse %0d fine %0d, tracked %0d and locked in %0d updates, range failed %b",
             waited, dut.state_q, coarse, units(), tracked, ever_locked, data[4]);
    if (must_lock) check(dut.state_q != ST_IDLE, "a line under one period stopped");
    if (dut.state_q == ST_IDLE) begin
      check(data[4], "stopped without a range failure");
      check(ever_locked == 0, $sformatf("locked in %0d updates before the range failure", ever_locked));
      check(!line_en, "line left enabled after the range failure");
    end else begin
      // The calibrated target of the hand-set line lies at one period
      check(locked && !data[4], "neither a range failure nor a lock");
      hold_lock(32, use_fit ? target_ps() : 0.0, fine_unit_ps());
    end
    end_case();
  endtask

  // Track at coarse 0 and fine 0 on a count that asks for a shorter line
  task automatic case_range_track(input int forced, input bit fails, input logic [7:0] zero = 8'h80);
    int waited = 0;
    logic [7:0] data;
    begin_case($sformatf("track-only start at coarse 0 fine 0 with a count of %0d against ZERO %.4f", forced,
                         zero / 16.0));
    restart(250.0);
    model.forced_count = forced;
    track_from(0, 0, zero);
    while (waited < 40 && !(waited > 4 && dut.state_q == ST_IDLE)) begin
      updates(1);
      waited++;
    end
    read_reg(ADDR_STATUS, data);
    $display("  after %0d updates: state %0d, coarse %0d fine %0d, range failed %b, locked %b",
             waited, dut.state_q, coarse, units(), data[4], locked);
    if (fails) begin
      check(dut.state_q == ST_IDLE && data[4] && !line_en, "no range failure with the line gated");
      check(waited <= 8, $sformatf("range failure after %0d updates", waited));
    end else begin
      check(dut.state_q == ST_TRACK && !data[4] && locked, "no steady lock at coarse 0 fine 0");
    end
    end_case();
  endtask

  // Lock at coarse 0, then drift past the bottom of the range
  task automatic case_range_drift();
    int waited = 0;
    logic [7:0] data;
    begin_case("lock at coarse 0, then 5 ps of drift past the bottom of the range");
    restart(250.0, 248.2);
    write_reg(ADDR_CTRL, 8'h03);
    wait_state(ST_TRACK, 300, waited);
    wait_lock(200, waited);
    check(locked && coarse == 5'd0, $sformatf("no lock at coarse 0, coarse %0d", coarse));
    $display("  locked at coarse %0d fine %0d", coarse, units());
    model.drift_ps = 5.0;
    waited = 0;
    while (waited < 60 && dut.state_q != ST_IDLE) begin
      updates(1);
      waited++;
    end
    updates(1);
    read_reg(ADDR_STATUS, data);
    $display("  %0d updates after the drift: state %0d, coarse %0d fine %0d, STATUS %h", waited, dut.state_q,
             coarse, units(), data);
    check(dut.state_q == ST_IDLE && data[4] && !line_en, "no range failure with the line gated");
    end_case();
  endtask

  task automatic case_full_fine();
    int waited;
    begin_case("search ends in code 31 fine range");
    restart(520.0);
    write_reg(ADDR_CTRL, 8'h03);
    wait_state(ST_TRACK, 300, waited);
    expect_codes(31, 32, "search result");
    wait_lock(100, waited);
    check(locked, "no lock within code 31");
    $display("  locked at coarse %0d fine %0d", coarse, units());
    end_case();
  endtask

  task automatic case_search_fail();
    int waited;
    logic [7:0] data;
    begin_case("search fails beyond the line range");
    restart(600.0);
    write_reg(ADDR_CTRL, 8'h03);
    wait_state(ST_SEARCH, 60, waited);
    wait_state(ST_IDLE, 200, waited);
    updates(1);
    read_reg(ADDR_STATUS, data);
    check(data[4], "search failure not flagged");
    check(!line_en, "line left enabled after search failure");
    end_case();
  endtask

  // Cold start, then standby with drift and the clock stopped part of the time
  // The line starts so that the lock lies in two codes, and the search measures its carry of 24 units.
  task automatic case_standby(input real drift_ps);
    int waited;
    int total;
    int blanked = 0;
    logic [4:0] held_coarse;
    logic [31:0] held_fine;
    logic [7:0] data;
    begin_case($sformatf("standby and relock after %.0f ps of drift", drift_ps));
    restart(400.0, 146.2);
    write_reg(ADDR_CTRL, 8'h03);
    wait_lock(312, waited);
    check(locked, "no cold lock before standby");
    check(dut.step_q == 6'd24, $sformatf("STEP %0d against the line's 24 units", dut.step_q));
    updates(8);
    @(negedge ck_div) sleep = 1'b1;
    #1 check(!locked, "locked did not fall with sleep");
    for (int i = 0; i < 3 && line_en; i++) begin
      held_coarse = coarse;
      held_fine   = fine;
      updates(1);
    end
    check(!line_en && dut.state_q == ST_STANDBY, "standby not entered within 3 updates");
    check(coarse == held_coarse && fine == held_fine, "codes changed in the update that gated the line");
    model.drift_ps = drift_ps;
    updates(2);
    clock_run = 1'b0;
    #50000;
    clock_run = 1'b1;
    updates(4);
    check(coarse == held_coarse && fine == held_fine, "codes changed in standby");
    @(negedge ck_div) sleep = 1'b0;
    wait_state(ST_BLANK, 5, waited);
    total = waited;
    while (dut.state_q == ST_BLANK && blanked < 10) begin
      check(coarse == held_coarse && fine == held_fine, "codes changed while blanking");
      updates(1);
      blanked++;
    end
    check(blanked == BLANK_UPDATES, $sformatf("blanked %0d updates", blanked));
    total += blanked;
    wait_lock(100 - total, waited);
    total += waited;
    $display("  relocked %0d updates (%.1f ns) after release, coarse %0d -> %0d, fine %0d -> %0d",
             total, total * 3.2, held_coarse, coarse, $countones(held_fine), units());
    check(locked, "no relock within 100 updates");
    check(total <= 28, $sformatf("relock took %0d updates, against 28 (90 ns)", total));
    hold_lock(16, 0.0, 0.5);
    read_reg(ADDR_STATUS, data);
    check(!data[1], "loss of lock set by a clean relock");
    end_case();
  endtask

  task automatic case_short_sleep(input bit release_early);
    int waited;
    int standby = 0;
    logic [4:0] held_coarse;
    logic [31:0] held_fine;
    begin_case(release_early ? "sleep pulse while the clock is stopped"
                             : "clock stops one cycle after sleep");
    restart(400.0);
    track_from(21, 8);
    wait_lock(100, waited);
    @(negedge ck_div) sleep = 1'b1;
    updates(1);
    clock_run = 1'b0;
    held_coarse = coarse;
    held_fine   = fine;
    #20000;
    check(!locked, "locked high with sleep asserted and the clock stopped");
    if (release_early) sleep = 1'b0;
    #20000;
    check(!locked, "locked high after a sleep pulse");
    check(coarse == held_coarse && fine == held_fine, "codes changed with the clock stopped");
    clock_run = 1'b1;
    for (int i = 0; i < 6; i++) begin
      updates(1);
      standby += dut.state_q == ST_STANDBY;
    end
    check(standby > 0, "standby not taken after the clock restarted");
    sleep = 1'b0;
    wait_lock(50, waited);
    check(locked, "no relock after the clock restarted");
    end_case();
  endtask

  task automatic case_zero_switch();
    int waited;
    int positive = 0;
    begin_case("new ZERO during tracking requalifies lock");
    restart(250.0, 140.2, 0.4);
    for (int i = 0; i < 16; i++) positive += model.threshold_ps[i] > 0.0;
    $display("  %0d of 16 thresholds above zero", positive);
    track_from(9, 6);
    wait_lock(100, waited);
    check(locked, "no lock on ZERO 8.0");
    hold_lock(16, model.median_threshold(), 0.5);
    write_reg(ADDR_ZERO, 8'(16 * positive));
    check(!locked, "lock kept after a ZERO write");
    wait_lock(100, waited);
    $display("  relocked %0d updates after the ZERO write", waited);
    check(locked, "no lock on the calibrated ZERO");
    hold_lock(32, 0.0, 0.5);
    end_case();
  endtask

  // Enter tracking and check that the first update holds everything
  task automatic expect_discard(input logic [7:0] start, input string when);
    int waited;
    logic [4:0]  held_coarse;
    logic [31:0] held_fine;
    write_reg(ADDR_CTRL, start);
    wait_state(ST_TRACK, 300, waited);
    held_coarse = coarse;
    held_fine   = fine;
    $display("  %s: tracking entered at coarse %0d fine %0d with a stale count of %0d",
             when, coarse, units(), dut.count);
    updates(1);
    check(coarse == held_coarse && fine == held_fine && dut.acc_q == ACC_START && dut.lock_run_q == 5'd0,
          $sformatf("%s: first update acted on the stale count", when));
    updates(1);
    check(dut.acc_q != ACC_START || fine != held_fine || coarse != held_coarse,
          $sformatf("%s: second update did not track", when));
  endtask

  task automatic case_discard();
    begin_case("first tracking update after the search or calibration discards its count");
    restart(250.0, 140.2);
    expect_discard(8'h01, "after the search");
    restart(250.0, 140.2);
    expect_discard(8'h03, "after calibration");
    end_case();
  endtask

  task automatic case_manual();
    begin_case("manual codes");
    restart(250.0);
    write_reg(ADDR_CTRL, 8'h09);
    write_reg(ADDR_COARSE, 8'd17);
    write_reg(ADDR_FINE, 8'd5);
    updates(2);
    expect_codes(17, 5, "manual write");
    check(line_en && !cal && dut.state_q == ST_MANUAL, "manual mode not entered");
    model.forced_count = 16;
    updates(8);
    expect_codes(17, 5, "manual codes held");
    write_reg(ADDR_CTRL, 8'h00);
    updates(1);
    check(!line_en && dut.state_q == ST_IDLE, "disable did not gate the line");
    end_case();
  endtask

  // Cold start on one corner's fit at the present rate
  task automatic fit_cold_lock(input string corner, input real period_ps, input int limit, output bit ok);
    int waited;
    restart(period_ps);
    use_corner(corner, ok);
    if (!ok) return;
    write_reg(ADDR_CTRL, 8'h03);
    wait_lock(limit, waited);
    $display("  cold lock at %.1f GHz after %0d updates at coarse %0d fine %0d, phase error %.2f ps",
             1000.0 / period_ps, waited, coarse, units(), phase_error_ps());
    ok = locked;
    check(ok, $sformatf("no cold lock within %0d updates", limit));
  endtask

  // Sleep with 6 running controller cycles, then stop the clock
  task automatic fall_asleep();
    @(negedge ck_div) sleep = 1'b1;
    updates(6);
    check(dut.state_q == ST_STANDBY && !line_en && !locked, "standby not entered with the line gated");
    clock_run = 1'b0;
  endtask

  // Restart the clock at a period, and release sleep 4 updates later
  task automatic wake_at(input real period_ps);
    #20000;
    model.period_ps = period_ps;
    fit_period_ps   = period_ps;
    detector.take_cal_count();
    clock_run = 1'b1;
    updates(4);
    @(negedge ck_div) sleep = 1'b0;
  endtask

  // Lock at one rate, sleep, and wake at another
  // The case passes on a steady lock at one period or on a reported failure with the line gated, and fails on
  // any update locked away from one period.
  task automatic case_rate_change(input string corner, input real from_ghz, input real to_ghz);
    int  waited = 0;
    int  wrong = 0;
    int  searched = 0;
    int  first_lock = -1;
    bit  ok;
    real error_ps;
    logic [7:0] data;
    begin_case($sformatf("%s fit, lock at %.1f GHz, sleep, wake at %.1f GHz", corner, from_ghz, to_ghz));
    fit_cold_lock(corner, 1000.0 / from_ghz, 500, ok);
    if (!ok) begin
      end_case();
      return;
    end
    updates(8);
    fall_asleep();
    wake_at(1000.0 / to_ghz);
    while (waited < 600 && !(dut.state_q == ST_IDLE && waited > 8)) begin
      updates(1);
      waited++;
      searched += dut.state_q == ST_SEARCH;
      error_ps = phase_error_ps();
      if (locked && first_lock < 0) first_lock = waited;
      if (locked && (error_ps > fit_period_ps / 4.0 || error_ps < -fit_period_ps / 4.0)) begin
        if (wrong == 0)
          $display("  locked at coarse %0d fine %0d, %.1f ps from one period, %0d updates after the release",
                   coarse, units(), error_ps, waited);
        wrong++;
      end
    end
    read_reg(ADDR_STATUS, data);
    $display("  after %0d updates: state %0d, coarse %0d fine %0d, phase error %.2f ps, STATUS %h, first lock %0d, %0d updates in the search",
             waited, dut.state_q, coarse, units(), phase_error_ps(), data, first_lock, searched);
    check(wrong == 0, $sformatf("locked away from one period in %0d updates", wrong));
    if (dut.state_q == ST_IDLE) begin
      check(data[3] || data[4], "stopped without a reported failure");
      check(!line_en && !locked, "line enabled or locked after the failure");
    end else begin
      check(locked, "neither a lock nor a reported failure");
      check(distance_ps(target_ps()) < 2.0, $sformatf("locked %.2f ps from one period", phase_error_ps()));
      hold_lock(32, target_ps(), fine_unit_ps());
    end
    end_case();
  endtask

  // Lock at 3.2 GHz, where every fit has range either side, then step the phase
  // The flag must show the fall of lock at the first STATUS read after the relock, and only there.
  task automatic case_loss_step(input string corner, input real step_ps);
    int  waited = 0;
    int  fell = -1;
    int  steady = 0;
    bit  ok;
    logic [7:0] data;
    begin_case($sformatf("%s fit, lock at 3.2 GHz, phase step of %.0f ps, loss of lock read after the relock",
                         corner, step_ps));
    fit_cold_lock(corner, 312.5, 500, ok);
    if (!ok) begin
      end_case();
      return;
    end
    updates(16);
    read_reg(ADDR_STATUS, data);
    check(data[0] && !data[1], $sformatf("STATUS %h before the step, expected locked alone", data));
    line.drift_ps = step_ps;
    line.refresh();

    // Wait for the fall and for 32 locked updates after it
    while (waited < 400 && steady < 32) begin
      updates(1);
      waited++;
      if (!locked && fell < 0) fell = waited;
      steady = (fell >= 0 && locked) ? steady + 1 : 0;
    end
    $display("  lock fell %0d updates after the step, relocked for %0d updates by update %0d at coarse %0d fine %0d",
             fell, steady, waited, coarse, units());
    // A step of 3 ps lies within the lock window of 3 counts where the detector gain is 1 count/ps (ss)
    if (fell < 0) begin
      check(step_ps < 6.0 && step_ps > -6.0, "lock never fell");
      read_reg(ADDR_STATUS, data);
      check(data[0] && !data[1], $sformatf("STATUS %h with lock kept, expected locked alone", data));
      end_case();
      return;
    end
    check(steady == 32, "no steady relock within 400 updates");
    read_reg(ADDR_STATUS, data);
    check(data[0] && data[1], $sformatf("STATUS %h on the first read after the relock, expected locked and loss of lock", data));
    read_reg(ADDR_STATUS, data);
    check(data[0] && !data[1], $sformatf("STATUS %h on the second read, expected locked alone", data));
    end_case();
  endtask

  // Lock at 2.5 GHz, sleep through the fit's measured drift at a GAIN shift, and relock within 120 ns
  task automatic case_wake_gain(input string corner, input int drift_index, input int shift);
    int  waited;
    bit  ok;
    real drift;
    begin_case($sformatf("%s fit, wake at GAIN shift %0d after drift %0d", corner, shift, drift_index));
    fit_cold_lock(corner, 400.0, 312, ok);
    if (!ok) begin
      end_case();
      return;
    end
    write_reg(ADDR_GAIN, {4'h4, 1'b0, 3'(shift)});
    updates(8);
    fall_asleep();
    drift = dll_fit_pkg::drift_ps[drift_index];
    line.drift_ps = drift;
    line.refresh();
    wake_at(400.0);
    wait_lock(37, waited);
    $display("  drift %.2f ps, relocked %b %0d updates (%.1f ns) after the release at coarse %0d fine %0d, phase error %.2f ps",
             drift, locked, waited, waited * 3.2, coarse, units(), phase_error_ps());
    check(locked, "no relock within 37 updates (120 ns)");
    check(distance_ps(target_ps()) < 2.0, $sformatf("relocked %.2f ps from one period", phase_error_ps()));
    end_case();
  endtask

  // Cold start into bursts of 520 ns with gaps of 100 ns at 2.5 GHz
  // Sleep comes with 4 running controller cycles, and the clock stops for the rest of the gap.
  task automatic case_bursts(input string corner);
    int  locked_in [3];
    int  away = 0;
    bit  ok;
    real error_ps;
    begin_case($sformatf("%s fit, bursts of 520 ns and gaps of 100 ns at 2.5 GHz", corner));
    restart(400.0);
    use_corner(corner, ok);
    if (!ok) begin
      end_case();
      return;
    end
    write_reg(ADDR_CTRL, 8'h03);
    for (int burst = 0; burst < 3; burst++) begin
      locked_in[burst] = 0;
      for (int i = 0; i < 162; i++) begin
        updates(1);
        locked_in[burst] += locked;
        error_ps = phase_error_ps();
        if (locked && (error_ps > 2.0 || error_ps < -2.0) && distance_ps(target_ps()) > 2.0) away++;
      end
      $display("  burst %0d: locked in %0d of 162 updates, state %0d, coarse %0d fine %0d", burst + 1,
               locked_in[burst], dut.state_q, coarse, units());
      @(negedge ck_div) sleep = 1'b1;
      updates(4);
      clock_run = 1'b0;
      #87200;
      clock_run = 1'b1;
      @(negedge ck_div) sleep = 1'b0;
    end
    check(locked_in[1] > 0, "no lock in the second burst");
    check(locked_in[2] > 0, "no lock in the third burst");
    check(away == 0, $sformatf("locked away from one period in %0d updates", away));
    end_case();
  endtask

  string corner_names [3] = '{"tt", "ss", "ff"};
  int    start_offsets [4] = '{5, -5, 3, -3};
  real   rates_ghz [3] = '{3.2, 3.8, 4.0};
  real   loss_steps_ps [5] = '{3.0, 6.0, 10.0, 20.0, 40.0};
  real   short_delays_ps [4] = '{248.5, 249.0, 249.5, 249.8};

  function automatic int dll_fit_drifts(input string corner);
    return dll_fit_pkg::drift_holds(corner);
  endfunction

  initial begin
    $display("DLL controller bench");
    case_reset();
    case_registers();
    case_track_lock();
    case_constant(3);
    case_constant(-3);
    case_slew();
    case_slew_overshoot();
    case_slew_grow();
    case_slew_zero();
    foreach (corner_names[c])
      foreach (start_offsets[o]) case_corner_start(corner_names[c], start_offsets[o]);
    case_phase_step(5.0);
    case_phase_step(-5.0);
    case_handover();
    case_loss();
    case_window_outliers();
    foreach (corner_names[c]) case_gain_cycle(corner_names[c], 8'h21);
    foreach (corner_names[c]) case_gain_cycle(corner_names[c], 8'h20);
    case_gain_cycle("tt", 8'h22);
    case_cal_fail(10.0);
    case_cal_fail(-10.0);
    case_cold("cold start at 4.0 GHz, lock in two codes, STEP measured", 250.0, 140.2, 9, 24);
    case_cold("cold start at 2.5 GHz, lock in one code, STEP kept", 400.0, 140.2, 21);
    case_cold("cold start at 4.0 GHz, tap leading at code 0", 250.0, 240.2, 0);
    case_cold("cold start at 4.0 GHz, detector path skew 1.6 ps at coarse 0", 250.0, 140.2, 9, 24, 2.2, 2.0, 1.6);
    foreach (corner_names[c]) begin
      case_cold_fit(corner_names[c], 250.0);
      case_cold_fit(corner_names[c], 400.0);
    end
    case_step_sweep();
    case_step_refused();
    case_sweep_short();
    foreach (corner_names[c])
      for (int delay = 250; delay <= 252; delay++) case_two_periods(corner_names[c], real'(delay));
    for (int delay = 250; delay <= 252; delay++) begin
      case_two_periods("", real'(delay), 1);
      case_two_periods("", real'(delay), 1103);
    end
    case_range_track(7, 1'b1);
    case_range_track(0, 1'b1);
    case_range_track(8, 1'b0);
    case_range_track(8, 1'b1, 8'h88);
    case_range_drift();
    case_cold("cold start at 4.0 GHz, delay(0,0) 124.2 ps, input leading but unsaturated at code 0",
              250.0, 124.2, 10);
    case_sweep_long();
    case_full_fine();
    case_search_fail();
    case_standby(15.0);
    case_standby(-15.0);
    case_short_sleep(1'b0);
    case_short_sleep(1'b1);
    case_zero_switch();
    case_manual();
    case_discard();
    case_sleep_through_reset();
    case_sleep_before_lock("the search", ST_SEARCH, 20);
    case_sleep_before_lock("calibration", ST_CAL, 10);
    case_sleep_in_measurement();
    case_sleep_before_lock("tracking", ST_TRACK, 2);
    foreach (corner_names[c]) begin
      foreach (rates_ghz[r]) begin
        case_rate_change(corner_names[c], 2.5, rates_ghz[r]);
        case_rate_change(corner_names[c], rates_ghz[r], 2.5);
      end
    end
    foreach (corner_names[c])
      foreach (loss_steps_ps[i]) begin
        case_loss_step(corner_names[c], loss_steps_ps[i]);
        case_loss_step(corner_names[c], -loss_steps_ps[i]);
      end
    foreach (corner_names[c])
      for (int drift = 0; drift < dll_fit_drifts(corner_names[c]); drift++)
        for (int shift = 1; shift <= 4; shift++) case_wake_gain(corner_names[c], drift, shift);
    foreach (corner_names[c]) case_bursts(corner_names[c]);
    foreach (corner_names[c])
      foreach (short_delays_ps[d]) case_two_periods(corner_names[c], short_delays_ps[d], 1, 1'b1);
    $display("%0d passed, %0d failed", cases_passed, cases_failed);
    $finish(0);
  end

  // Bound the run
  initial begin
    #50ms;
    $fatal(1, "controller bench timed out");
  end

endmodule
