// Line and detector model

`timescale 1ps/1ps

module dll_loop_model (
  input  logic        ck_div,
  input  logic [4:0]  coarse,
  input  logic [31:0] fine,
  input  logic        line_en,
  input  logic        cal,
  input  logic [5:0]  step_units,
  output logic [15:0] pd
);

  // Line and detector parameters, set by the testbench
  real period_ps      = 250.0;
  real delay0_ps      = 140.0;
  real coarse_step_ps = 12.0;
  real fine_unit_ps   = 0.5;
  real spread_ps      = 1.0;
  real offset_ps      = 0.0;
  real skew_ps        = 0.0;
  real drift_ps       = 0.0;
  real path_skew_ps   = 0.0;
  int  forced_count   = -1;

  // Check handovers against this line only while it drives pd
  bit  in_use = 1'b1;

  real threshold_ps [16];
  real code_delay_ps;
  real delay_ps;
  real phase_error_ps;
  real detector_skew_ps;
  int  count;
  int  errors = 0;

  // Draw the arbiter thresholds from a named seed
  function automatic void draw(input int seed);
    integer state;
    state = seed;
    for (int i = 0; i < 16; i++)
      threshold_ps[i] = offset_ps + spread_ps * $dist_normal(state, 0, 100000) / 100000.0;
  endfunction

  function automatic real median_threshold();
    real sorted [16];
    real swap;
    foreach (sorted[i]) sorted[i] = threshold_ps[i];
    for (int i = 0; i < 16; i++)
      for (int j = 0; j < 15 - i; j++)
        if (sorted[j] > sorted[j + 1]) begin
          swap          = sorted[j];
          sorted[j]     = sorted[j + 1];
          sorted[j + 1] = swap;
        end
    return (sorted[7] + sorted[8]) / 2.0;
  endfunction

  function automatic int fine_units(input logic [31:0] code);
    int units = 0;
    for (int i = 0; i < 32; i++) units += code[i];
    return units;
  endfunction

  // Line delay and detector skew
  // The skew between the two detector paths scales with the edge time of the
  // taps, taken as proportional to the line delay, and path_skew_ps is its
  // value at coarse 0, fine 0. It is the same with cal high and low.
  always @* begin
    code_delay_ps    = delay0_ps + coarse * coarse_step_ps + fine_units(fine) * fine_unit_ps;
    delay_ps         = code_delay_ps + drift_ps;
    phase_error_ps   = delay_ps + skew_ps - period_ps;
    detector_skew_ps = path_skew_ps * code_delay_ps / delay0_ps;
  end

  // Count of one sample with cal high or low
  // A level-sensitive arbiter sees the tap leading while the tap edge lies
  // in the second half of the input period, so the count wraps at T and T/2.
  function automatic int count_of(input logic cal_mode);
    real seen_ps, lag_ps;
    int  total = 0;
    if (!line_en) return 0;
    for (int i = 0; i < 16; i++) begin
      seen_ps = (cal_mode ? 0.0 : delay_ps + skew_ps) + detector_skew_ps;
      lag_ps  = seen_ps - threshold_ps[i];
      lag_ps  = lag_ps - period_ps * $floor(lag_ps / period_ps);
      total  += lag_ps > period_ps / 2.0;
    end
    return total;
  endfunction

  // Check the codes on every controller edge
  // A handover moves coarse by one code and fine the other way. It must move the
  // delay the way that the code moves, counting coarse as step_units, within 2 units.
  // The edge reads the codes and STEP of the update before, as the controller does.
  bit         have_last = 1'b0;
  logic [4:0] last_coarse;
  int         last_units;
  int         last_step;
  real        last_delay_ps;

  always @(posedge ck_div) begin
    int  units;
    int  coarse_move;
    int  commanded;
    real miss;

    // Reduce with XOR because $isunknown misreads concatenations over 32 bits in Icarus 13
    if ((^{coarse, fine, line_en, cal, step_units}) === 1'bx) begin
      errors++;
      have_last = 1'b0;
      $display("  model: unknown code at %0t ps", $time);
    end else if ((fine & (fine + 32'd1)) != 32'd0) begin
      errors++;
      have_last = 1'b0;
      $display("  model: fine code %h is not a thermometer code", fine);
    end else begin
      units       = fine_units(fine);
      coarse_move = int'(coarse) - int'(last_coarse);
      if (in_use && have_last && (coarse_move == 1 || coarse_move == -1) && coarse_move * (units - last_units) < 0) begin
        commanded = coarse_move * last_step + units - last_units;
        miss      = (code_delay_ps - last_delay_ps) / fine_unit_ps - commanded;
        if (commanded == 0 || miss > 2.0 || miss < -2.0) begin
          errors++;
          $display("  model: handover of %0d units from coarse %0d fine %0d to coarse %0d fine %0d moved the line %.2f units off",
                   commanded, last_coarse, last_units, coarse, units, miss);
        end
      end
      have_last     = 1'b1;
      last_coarse   = coarse;
      last_units    = units;
      last_step     = int'(step_units);
      last_delay_ps = code_delay_ps;
    end
  end

  // Sample the detector half a controller cycle after each edge
  // Which arbiters fire does not matter to the controller, so the count fills pd from bit 0.
  always @(posedge ck_div) begin
    #(4.0 * period_ps);
    count = forced_count >= 0 ? forced_count : count_of(cal);
    for (int i = 0; i < 16; i++) pd[i] = i < count;
  end

  initial begin
    pd = 16'h0000;
    draw(1);
  end

endmodule
