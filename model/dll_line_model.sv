// Line delay model

`timescale 1ps/1ps

module dll_line_model (
  input  logic [4:0]  coarse,
  input  logic [31:0] fine,
  input  logic        line_en,
  input  logic [5:0]  step_units,
  input  logic        check,
  output real         delay_ps,
  output logic        running
);

  real drift_ps     = 0.0;
  real fine_unit_ps = 1.0;

  int errors = 0;

  function automatic real code_delay(input logic [4:0] coarse_code, input int units);
    return dll_fit_pkg::code_delay(int'(coarse_code), units);
  endfunction

  // Take a new fit or drift
  task automatic refresh();
    fine_unit_ps = dll_fit_pkg::unit_ps();
    if ((^coarse) !== 1'bx && (^fine) !== 1'bx)
      delay_ps = code_delay(coarse, $countones(fine)) + drift_ps;
  endtask

  always @(coarse, fine) refresh();

  // No edge leaves a gated line
  assign running = line_en === 1'b1;

  // Check every code change
  // The check waits 1 ps because coarse and fine leave their flops in separate events of the same edge.
  logic [4:0] last_coarse;
  int         last_units = -1;

  function automatic int sign(input real value);
    return value > 0.0 ? 1 : value < 0.0 ? -1 : 0;
  endfunction

  task automatic flag(input string what);
    errors++;
    $display("  line model: error: %s", what);
  endtask

  // Check nothing until a fit has loaded, nor while check is low
  task automatic check_code();
    int  units;
    int  coarse_move;
    int  fine_move;
    int  commanded;
    real step_ps;
    real unit_ps;
    if (!dll_fit_pkg::loaded || check !== 1'b1) begin
      last_units = -1;
      return;
    end

    // Check the range
    if ((^coarse) === 1'bx) begin
      flag($sformatf("coarse %b is not a code from 0 to 31", coarse));
      return;
    end
    if ((^fine) === 1'bx || (fine & (fine + 32'd1)) != 32'd0) begin
      flag($sformatf("fine %h is not a thermometer code of 0 to 32 ones", fine));
      return;
    end
    // A gated line carries no edge, so the reset code ahead of a track-only preset needs no fit
    if (!dll_fit_pkg::holds_coarse(coarse)) begin
      if (line_en !== 1'b1) begin
        last_units = -1;
        return;
      end
      flag($sformatf("coarse %0d lies outside the local fit at coarse %0d", coarse, dll_fit_pkg::lock_coarse));
      return;
    end
    units = $countones(fine);

    if (last_units >= 0 && (coarse != last_coarse || units != last_units)) begin
      coarse_move = int'(coarse) - int'(last_coarse);
      fine_move   = units - last_units;
      step_ps     = code_delay(coarse, units) - code_delay(last_coarse, last_units);

      // Check a handover against the move it stands for, fine plus STEP units a coarse code, within 2 units
      // of the code landed on
      if (coarse_move * fine_move < 0) begin
        unit_ps   = dll_fit_pkg::mean_unit_ps(coarse);
        commanded = fine_move + coarse_move * int'(step_units);
        if ((^step_units) === 1'bx)
          flag($sformatf("handover from coarse %0d fine %0d to coarse %0d fine %0d with STEP unknown",
                         last_coarse, last_units, coarse, units));
        else if ((commanded != 0 && sign(step_ps) != sign(commanded))
                 || step_ps - commanded * unit_ps > 2.0 * unit_ps || commanded * unit_ps - step_ps > 2.0 * unit_ps)
          flag($sformatf({"handover from coarse %0d fine %0d to coarse %0d fine %0d moves the delay by %.3f ps,",
                          " against %0d units of %.3f ps commanded"},
                         last_coarse, last_units, coarse, units, step_ps, commanded, unit_ps));

      // Check the direction of any other step
      end else if (sign(real'(coarse_move + fine_move)) * step_ps <= 0.0) begin
        flag($sformatf("step from coarse %0d fine %0d to coarse %0d fine %0d moves the delay by %.3f ps",
                       last_coarse, last_units, coarse, units, step_ps));
      end
    end
    last_coarse = coarse;
    last_units  = units;
  endtask

  always @(coarse, fine) begin
    #1;
    check_code();
  end

endmodule
