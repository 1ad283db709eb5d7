// Loop model testbench

`timescale 1ps/1ps

module dll_model_tb;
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
  logic [7:0]  reg_rdata;

  real  period_ps = 250.0;
  real  delay_ps;
  logic running;

  dll_ctrl dut (.*);

  dll_line_model line (
    .coarse   (coarse),
    .fine     (fine),
    .line_en  (line_en),
    .delay_ps (delay_ps),
    .running  (running)
  );

  dll_detector_model detector (
    .ck_div    (ck_div),
    .period_ps (period_ps),
    .delay_ps  (delay_ps),
    .running   (running),
    .cal       (cal),
    .pd        (pd)
  );

  // Controller clock at one eighth of the forwarded clock
  // A stopped clock finishes its high phase and stays low.
  bit clock_run = 1'b0;

  always begin
    #(4.0 * period_ps);
    if (clock_run || ck_div) ck_div = ~ck_div;
  end

  // Read plusargs
  int arg_errors = 0;

  function automatic real real_arg(input string name);
    real value = 0.0;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("dll_model_tb: error: +%s= is missing", name);
      arg_errors++;
    end
    return value;
  endfunction

  function automatic int int_arg(input string name);
    int value = 0;
    if (!$value$plusargs({name, "=%d"}, value)) begin
      $display("dll_model_tb: error: +%s= is missing", name);
      arg_errors++;
    end
    return value;
  endfunction

  // Load the fit into the models
  task automatic configure();
    period_ps               = real_arg("period_ps");
    line.lock_coarse        = int_arg("lock_coarse");
    line.delay_lock_ps      = real_arg("delay_lock_ps");
    line.fine_unit_ps       = real_arg("fine_unit_ps");
    line.drift_ps           = 0.0;
    for (int b = 0; b < 5; b++) line.bit_ps[b] = real_arg($sformatf("bit%0d_ps", b));
    for (int i = 0; i < 16; i++) detector.threshold_ps[i] = real_arg($sformatf("threshold%0d_ps", i));
    detector.cal_count = real_arg("cal_count");
    line.refresh();
  endtask

  // Register port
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
    @(negedge ck_div);
    data = reg_rdata;
  endtask

  // Trace the sequencer
  always @(dut.state_q)
    if (rst_n === 1'b1)
      $display("  %.3f ns: state %0d, coarse %0d fine %0d, ZERO %.4f", $realtime / 1000.0,
               dut.state_q, coarse, $countones(fine), dut.zero_q / 16.0);

  // Reset, then release on a falling controller edge
  realtime release_time;

  task automatic reset_and_release();
    rst_n     = 1'b0;
    sleep     = 1'b0;
    reg_we    = 1'b0;
    clock_run = 1'b1;
    repeat (3) @(posedge ck_div);
    @(negedge ck_div) rst_n = 1'b1;
    release_time = $realtime;

    // Let the reset synchroniser release before the first write
    repeat (2) @(posedge ck_div);
  endtask

  // Wait for the lock flag, one update at a time
  task automatic wait_lock(input realtime start, input real limit_ns, output bit seen, output realtime moment);
    seen   = 1'b0;
    moment = start;
    while (!seen && $realtime - start < limit_ns * 1000.0) begin
      @(posedge ck_div);
      moment = $realtime;
      #1;
      seen = locked;
    end
    if (!seen) moment = $realtime;
  endtask

  // Cold start with calibration, from the reset values
  int gain_written = -1;

  task automatic cold_start(input real limit_ns, output bit seen, output realtime moment);
    reset_and_release();
    if (gain_written >= 0) write_reg(ADDR_GAIN, 8'(gain_written));
    write_reg(ADDR_CTRL, 8'h03);
    wait_lock(release_time, limit_ns, seen, moment);
  endtask

  task automatic run_cold();
    bit      seen;
    realtime moment;
    real     limit_ns;
    limit_ns = real_arg("limit_ns");
    if (arg_errors != 0) return;
    $display("dll_model_tb: cold start at a period of %.3f ps", period_ps);
    cold_start(limit_ns, seen, moment);
    if (seen) $display("  locked %.3f ns after the reset release", (moment - release_time) / 1000.0);
    else      $display("  no lock within %.3f ns of the reset release", (moment - release_time) / 1000.0);
    $display("locked = %0d", seen);
    $display("lock_ns = %.3f", (moment - release_time) / 1000.0);
    $display("lead_ps = %.4f", period_ps - delay_ps);
    $display("coarse = %0d", coarse);
    $display("fine = %0d", $countones(fine));
    $display("zero = %.4f", dut.zero_q / 16.0);
    $display("cal_done = %0d", dut.cal_done_q);
  endtask

  // Lock, sleep through a drift, and relock
  task automatic run_relock();
    bit         seen;
    bit         held;
    realtime    moment;
    realtime    wake;
    real        limit_ns;
    real        relock_limit_ns;
    real        fraction;
    real        drift;
    logic [4:0] held_coarse;
    int         held_units;
    limit_ns        = real_arg("limit_ns");
    relock_limit_ns = real_arg("relock_limit_ns");
    fraction        = real_arg("drift_fraction");
    if (arg_errors != 0) return;
    $display("dll_model_tb: relock at a period of %.3f ps, drift of %.5f of the line delay", period_ps, fraction);
    cold_start(limit_ns, seen, moment);
    $display("cold_locked = %0d", seen);
    repeat (8) @(posedge ck_div);

    // Sleep with the clock running for 6 controller cycles, more than the 4 that standby needs
    @(negedge ck_div) sleep = 1'b1;
    repeat (6) @(posedge ck_div);
    #1;
    held_coarse = coarse;
    held_units  = $countones(fine);
    drift       = fraction * delay_ps;
    $display("  asleep at coarse %0d fine %0d, state %0d, line_en %b, locked %b",
             held_coarse, held_units, dut.state_q, line_en, locked);

    // Drift with the clock stopped
    clock_run = 1'b0;
    #(160.0 * period_ps);
    line.drift_ps = drift;
    line.refresh();
    clock_run = 1'b1;
    repeat (4) @(posedge ck_div);
    #1;
    held = coarse == held_coarse && $countones(fine) == held_units && !line_en;
    $display("  drift of %.3f ps applied, clock restarted", drift);

    // Release and relock
    @(negedge ck_div) sleep = 1'b0;
    wake = $realtime;
    wait_lock(wake, relock_limit_ns, seen, moment);
    if (seen) $display("  relocked %.3f ns after the release", (moment - wake) / 1000.0);
    else      $display("  no relock within %.3f ns of the release", (moment - wake) / 1000.0);
    $display("drift_ps = %.4f", drift);
    $display("standby_held = %0d", held);
    $display("relocked = %0d", seen);
    $display("relock_ns = %.3f", (moment - wake) / 1000.0);
    $display("lead_ps = %.4f", period_ps - delay_ps);
    $display("coarse = %0d", coarse);
    $display("fine = %0d", $countones(fine));
  endtask

  // Track-only start from a preset, as the transistor loop starts
  task automatic run_step();
    int         preset_coarse;
    int         preset_fine;
    int         shift;
    int         slew;
    int         window;
    int         hold;
    int         step;
    int         zero_update;
    int         updates;
    real        zero;
    logic [7:0] zero_code;
    preset_coarse = int_arg("coarse");
    preset_fine   = int_arg("fine");
    shift         = int_arg("shift");
    slew          = int_arg("slew");
    window        = int_arg("window");
    hold          = int_arg("hold");
    step          = int_arg("step");
    zero          = real_arg("zero");
    zero_update   = int_arg("zero_update");
    updates       = int_arg("updates");
    if (arg_errors != 0) return;
    zero_code = 8'($rtoi(zero * 16.0 + 0.5));
    $display("dll_model_tb: track-only start at coarse %0d fine %0d, period %.3f ps", preset_coarse, preset_fine,
             period_ps);

    // Write the preset in the order of the co-simulation wrapper
    reset_and_release();
    write_reg(ADDR_ZERO, zero_update == 0 ? zero_code : ZERO_RESET);
    write_reg(ADDR_COARSE, 8'(preset_coarse));
    write_reg(ADDR_FINE, 8'(preset_fine));
    write_reg(ADDR_GAIN, {4'(slew), 1'b0, 3'(shift)});
    write_reg(ADDR_LOCKWIN, {4'(window), 4'(hold - 1)});
    write_reg(ADDR_STEP, 8'(step));
    write_reg(ADDR_CTRL, 8'h05);
    while (dut.state_q != ST_TRACK) begin
      @(posedge ck_div);
      #1;
    end

    // Record every update, with the calibrated ZERO written in update zero_update, or at the preset if that is 0
    for (int k = 0; k <= updates; k++) begin
      if (k > 0) begin
        @(negedge ck_div);
        if (k == zero_update) begin
          reg_addr  = ADDR_ZERO;
          reg_wdata = zero_code;
          reg_we    = 1'b1;
        end
        @(posedge ck_div);
        #1;
        reg_we = 1'b0;
      end
      $display("update %0d coarse %0d fine %0d acc %0d count %0d locked %0d phase_error_ps %.4f", k, coarse,
               $countones(fine), dut.acc_q, dut.count, locked, delay_ps - period_ps);
    end
    $display("updates = %0d", updates);
  endtask

  // Run one case named by +run=
  initial begin
    string      run;
    logic [7:0] gain;
    logic [7:0] step;
    rst_n = 1'b0;
    configure();
    if ($value$plusargs("gain=%d", gain_written))
      $display("dll_model_tb: GAIN written as 0x%02h before the start", 8'(gain_written));
    if (!$value$plusargs("run=%s", run)) begin
      $display("dll_model_tb: error: +run= is missing");
      arg_errors++;
    end
    if (arg_errors == 0) begin
      // Icarus compares a string case item as a vector, so test with == instead
      if (run == "cold")        run_cold();
      else if (run == "relock") run_relock();
      else if (run == "step")   run_step();
      else begin
        $display("dll_model_tb: error: unknown run %s", run);
        arg_errors++;
      end
    end
    if (arg_errors != 0) $fatal(1, "dll_model_tb: %0d bad or missing plusargs", arg_errors);

    // Report the settings in force and the model's own range
    read_reg(ADDR_GAIN, gain);
    read_reg(ADDR_STEP, step);
    $display("gain_register = %0d", gain);
    $display("step_register = %0d", step);
    $display("model_delay_min_ps = %.4f", line.code_delay(5'd0, 0));
    $display("model_delay_max_ps = %.4f", line.code_delay(5'd31, FINE_FULL));
    $display("code_errors = %0d", line.errors);
    $finish(0);
  end

  // Bound the run
  initial begin
    #(1.0e9);
    $fatal(1, "dll_model_tb: timed out");
  end

endmodule
