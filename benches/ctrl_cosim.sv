// DLL controller co-simulation wrapper

`timescale 1ps/1ps

// Ports are split at 21 and 25 bits because the Icarus shim of ngspice
// passes no change on a port of 32 bits or more.
module ctrl_cosim (
  input  logic [17:0] inputs,
  output logic [20:0] codes,
  output logic [24:0] flags
);
  import dll_ctrl_pkg::*;

  logic        rst_n;
  logic        ck_div;
  logic [15:0] pd;
  logic [4:0]  coarse;
  logic [31:0] fine;
  logic        line_en;
  logic        cal;
  logic        locked;
  logic        zero_written = 1'b0;

  assign {rst_n, ck_div, pd} = inputs;
  assign codes = {coarse, fine[31:16]};
  assign flags = {fine[15:0], line_en, cal, locked, dut.acc_q, zero_written};

  // Controller with a private preset clock
  logic       preset_clock = 1'b0;
  logic       preset_done = 1'b0;
  logic       dut_rst_n = 1'b0;
  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       dut_clock;

  assign dut_clock = preset_done ? ck_div : preset_clock;

  dll_ctrl dut (
    .ck_div    (dut_clock),
    .rst_n     (dut_rst_n),
    .sleep     (1'b0),
    .pd        (pd),
    .coarse    (coarse),
    .fine      (fine),
    .line_en   (line_en),
    .cal       (cal),
    .locked    (locked),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_we    (reg_we),
    .reg_re    (1'b0),
    .reg_rdata (reg_rdata)
  );

  // Preset values
  int  preset_coarse      = -1;
  int  preset_fine        = -1;
  int  preset_gain        = -1;
  int  preset_slew        = -1;
  int  preset_window      = -1;
  int  preset_hold        = -1;
  int  preset_step        = -1;
  int  preset_zero_update = -1;
  real preset_zero        = -1.0;
  int  preset_errors      = 0;

  function automatic int read_integer(input string key, input string value, input int low, input int high);
    int    number;
    string rest;
    if ($sscanf(value, "%d%s", number, rest) != 1 || number < low || number > high) begin
      $display("ctrl_cosim: error: %s %s is not an integer from %0d to %0d", key, value, low, high);
      preset_errors++;
      return -1;
    end
    return number;
  endfunction

  // Read the preset file, one key and value a line
  task automatic read_preset();
    string  name;
    string  line;
    string  key;
    string  value;
    string  rest;
    integer file;
    int     fields;
    real    number;

    if (!$value$plusargs("preset+%s", name)) name = "ctrl_preset.txt";
    file = $fopen(name, "r");
    if (file == 0) begin
      $display("ctrl_cosim: error: cannot open %s", name);
      preset_errors++;
      return;
    end
    while ($fgets(line, file)) begin
      fields = $sscanf(line, "%s %s %s", key, value, rest);
      if (fields <= 0 || key.substr(0, 0) == "#") continue;
      if (fields != 2) begin
        $display("ctrl_cosim: error: %s line '%s' is not a key and one value", name, key);
        preset_errors++;
        continue;
      end
      // Icarus compares a string case item as a vector, so test with == instead
      if (key == "coarse")           preset_coarse      = read_integer(key, value, 0, 31);
      else if (key == "fine")        preset_fine        = read_integer(key, value, 0, FINE_FULL);
      else if (key == "gain")        preset_gain        = read_integer(key, value, 0, 7);
      else if (key == "slew")        preset_slew        = read_integer(key, value, 0, 15);
      else if (key == "window")      preset_window      = read_integer(key, value, 0, 15);
      else if (key == "hold")        preset_hold        = read_integer(key, value, 1, 16);
      else if (key == "step")        preset_step        = read_integer(key, value, 0, 63);
      else if (key == "zero_update") preset_zero_update = read_integer(key, value, 0, 100000);
      else if (key == "zero") begin
        if ($sscanf(value, "%f%s", number, rest) != 1 || number < 0.0 || number > 15.9375) begin
          $display("ctrl_cosim: error: zero %s is not a count from 0 to 15.9375", value);
          preset_errors++;
        end else begin
          preset_zero = number;
        end
      end else begin
        $display("ctrl_cosim: error: unknown key %s in %s", key, name);
        preset_errors++;
      end
    end
    $fclose(file);

    // Require every key
    if (preset_coarse < 0 || preset_fine < 0 || preset_gain < 0 || preset_slew < 0 ||
        preset_window < 0 || preset_hold < 0 || preset_step < 0 || preset_zero_update < 0 ||
        preset_zero < 0.0) begin
      $display("ctrl_cosim: error: %s lacks a key or holds a bad value", name);
      preset_errors++;
    end
    if (preset_errors == 0)
      $display("ctrl_cosim: preset from %s: coarse %0d fine %0d gain %0d slew %0d window %0d hold %0d step %0d zero %.4f after %0d updates",
               name, preset_coarse, preset_fine, preset_gain, preset_slew, preset_window,
               preset_hold, preset_step, preset_zero, preset_zero_update);
  endtask

  // Pulse the preset clock
  task automatic tick();
    #1 preset_clock = 1'b1;
    #1 preset_clock = 1'b0;
  endtask

  // Write one register on the preset clock
  task automatic preset_write(input logic [3:0] addr, input logic [7:0] data);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    tick();
    reg_we = 1'b0;
  endtask

  // The calibrated ZERO of the preset in sixteenths of a count
  function automatic logic [7:0] zero_code();
    return 8'($rtoi(preset_zero * 16.0 + 0.5));
  endfunction

  // Set up the track-only start
  // The register writes run on a 2 ps private clock, so the line runs on the
  // preset codes from the start of the run, through the supply's ramp, and
  // settles before the bench hands the controller its clock.
  task automatic preset();
    preset_done = 1'b0;
    dut_rst_n   = 1'b0;
    repeat (2) tick();
    dut_rst_n = 1'b1;
    repeat (2) tick();
    preset_write(ADDR_ZERO, preset_zero_update == 0 ? zero_code() : ZERO_RESET);
    preset_write(ADDR_COARSE, 8'(preset_coarse));
    preset_write(ADDR_FINE, 8'(preset_fine));
    preset_write(ADDR_GAIN, {4'(preset_slew), 1'b0, 3'(preset_gain)});
    preset_write(ADDR_LOCKWIN, {4'(preset_window), 4'(preset_hold - 1)});
    preset_write(ADDR_STEP, 8'(preset_step));
    preset_write(ADDR_CTRL, 8'h05);

    // Run the line fill on the private clock as well, all but its last update
    for (int fill = 0; fill < 2 * FILL_UPDATES &&
         !(dut.state_q == ST_FILL && dut.timer_q == 6'(FILL_UPDATES - 1)); fill++) tick();
    $display("ctrl_cosim: line on the preset codes at %0t ps", $time);
  endtask

  // Hand ck_div to the controller
  // The bench raises rst_n once the supply and the line have settled, with
  // the clock and divider running. The divider edge after the next one runs
  // the last fill update and registers the first sample taken on the preset codes.
  task automatic hand_over();
    @(posedge ck_div);
    wait (!ck_div);
    preset_done = 1'b1;
    $display("ctrl_cosim: track-only start at %0t ps, ZERO %h, calibrated ZERO %h", $time,
             preset_zero_update == 0 ? zero_code() : ZERO_RESET, zero_code());

    // Write the calibrated ZERO in tracking update N so that it serves from N + 1, or at the preset for N = 0
    if (preset_zero_update > 0) begin
      int updates = 0;
      forever begin
        @(negedge ck_div);
        if (dut.state_q == ST_TRACK) begin
          if (updates == preset_zero_update - 1) break;
          updates++;
        end
      end
      reg_addr  = ADDR_ZERO;
      reg_wdata = zero_code();
      reg_we    = 1'b1;
      @(posedge ck_div);
      zero_written = 1'b1;
      $display("ctrl_cosim: calibrated ZERO written at %0t ps", $time);
      @(negedge ck_div);
      reg_we = 1'b0;
    end
  endtask

  // Log every tracking update for the bench
  // Update 0 is the state as tracking begins and update k follows the k-th
  // tracking edge, as in the model's step run. A new start begins again at 0.
  int      tracked = -1;
  realtime edge_time;

  always @(posedge dut_clock) begin
    edge_time = $realtime;
    #1;
    if (dut_rst_n !== 1'b1 || (tracked < 0 && dut.state_q != ST_TRACK)) begin
      tracked = -1;
    end else begin
      tracked++;
      $display("ctrl_cosim: update %0d at %0d ps coarse %0d fine %0d acc %0d count %0d locked %0d", tracked,
               $rtoi(edge_time), coarse, $countones(fine), dut.acc_q, dut.count, locked);
    end
  end

  // Reset the controller and set up the preset at once, then hand it the
  // clock whenever rst_n is high; a fall of rst_n sets up the preset again
  initial begin
    repeat (2) tick();
    read_preset();
    if (preset_errors != 0) begin
      $display("ctrl_cosim: error: controller held in reset after %0d preset errors", preset_errors);
    end else begin
      forever begin
        preset();
        wait (rst_n === 1'b1);
        fork
          begin
            hand_over();
            wait (rst_n !== 1'b1);
          end
          wait (rst_n !== 1'b1);
        join_any
        disable fork;
        dut_rst_n    = 1'b0;
        preset_done  = 1'b0;
        reg_we       = 1'b0;
        zero_written = 1'b0;
      end
    end
  end

endmodule
