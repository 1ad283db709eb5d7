// Line delay model

`timescale 1ps/1ps

module dll_line_model (
  input  logic [4:0]  coarse,
  input  logic [31:0] fine,
  input  logic        line_en,
  output real         delay_ps,
  output logic        running
);

  // Fit at the lock code of 4.0 GHz
  int  lock_coarse   = 0;
  real delay_lock_ps = 250.0;
  real bit_ps [5]    = '{1.0, 2.0, 4.0, 8.0, 16.0};
  real fine_unit_ps  = 1.0;
  real drift_ps      = 0.0;

  int errors = 0;

  // delay = delay_lock + sum over b of (coarse[b] - lock_coarse[b]) bit_b + fine unit
  function automatic real code_delay(input logic [4:0] coarse_code, input int units);
    real total;
    total = delay_lock_ps + units * fine_unit_ps;
    for (int b = 0; b < 5; b++)
      total += (real'(coarse_code[b]) - real'(lock_coarse[b])) * bit_ps[b];
    return total;
  endfunction

  // Recompute after a change of fit or drift
  task automatic refresh();
    delay_ps = code_delay(coarse, $countones(fine)) + drift_ps;
  endtask

  always @(coarse, fine) refresh();

  // No edge leaves a gated line
  assign running = line_en === 1'b1;

  // Check every code change
  // The check waits 1 ps because coarse and fine leave their flops in separate events of the same edge.
  logic [4:0] last_coarse;
  int         last_units = -1;

  function automatic int sign(input int value);
    return value > 0 ? 1 : value < 0 ? -1 : 0;
  endfunction

  task automatic check_code();
    int  units;
    int  coarse_move;
    int  fine_move;
    real step_ps;

    // Check the range
    if ((^coarse) === 1'bx) begin
      errors++;
      $display("  line model: error: coarse %b is not a code from 0 to 31", coarse);
      return;
    end
    if ((^fine) === 1'bx || (fine & (fine + 32'd1)) != 32'd0) begin
      errors++;
      $display("  line model: error: fine %h is not a thermometer code of 0 to 32 ones", fine);
      return;
    end
    units = $countones(fine);

    // Check the direction of the step
    // A handover moves coarse and fine in opposite directions and has no direction of its own, so
    // only its range is checked.
    if (last_units >= 0 && (coarse != last_coarse || units != last_units)) begin
      coarse_move = sign(int'(coarse) - int'(last_coarse));
      fine_move   = sign(units - last_units);
      step_ps     = code_delay(coarse, units) - code_delay(last_coarse, last_units);
      if (coarse_move * fine_move >= 0 && sign(coarse_move + fine_move) * step_ps <= 0.0) begin
        errors++;
        $display("  line model: error: step from coarse %0d fine %0d to coarse %0d fine %0d moves the delay by %.3f ps",
                 last_coarse, last_units, coarse, units, step_ps);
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
