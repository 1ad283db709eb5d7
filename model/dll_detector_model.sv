// Phase detector model

`timescale 1ps/1ps

module dll_detector_model (
  input  logic        ck_div,
  input  real         period_ps,
  input  real         delay_ps,
  input  logic        running,
  input  logic        cal,
  output logic [15:0] pd
);

  // Fit at the lock code of 4.0 GHz, with the zero-point count of this period
  real threshold_ps [16];
  real cal_count = 8.0;

  real lead_ps;
  int  count;
  real cal_residue = 0.0;

  int errors = 0;

  task automatic flag(input string what);
    errors++;
    $display("  detector model: error: %s", what);
  endtask

  // Take a new fit or period
  task automatic refresh();
    foreach (threshold_ps[i]) begin
      threshold_ps[i] = dll_fit_pkg::thresholds_ps[i];
      if (!(threshold_ps[i] == threshold_ps[i]) || threshold_ps[i] < -dll_fit_pkg::LEAD_RANGE_PS
          || threshold_ps[i] > dll_fit_pkg::LEAD_RANGE_PS)
        flag($sformatf("threshold %0d of %.3f ps lies outside the lead range", i, threshold_ps[i]));
    end
    take_cal_count();
  endtask

  task automatic take_cal_count();
    cal_count = dll_fit_pkg::cal_count_at(period_ps);
    if (!(cal_count >= 0.0 && cal_count <= 16.0))
      flag($sformatf("calibration count %.3f at %.3f ps is not a count of 0 to 16", cal_count, period_ps));
  endtask

  // Arbiter i decides for tap4 when the lead, wrapped to one period, lies above its threshold
  // by less than half a period. The wrap makes the count change sign at T/2 as well as at T.
  function automatic logic [15:0] decide(input real lead);
    real margin;
    for (int i = 0; i < 16; i++) begin
      margin    = lead - threshold_ps[i];
      margin    = margin - period_ps * $floor(margin / period_ps);
      decide[i] = margin > 0.0 && margin < period_ps / 2.0;
    end
  endfunction

  // With cal high both inputs sit on tap0 and the count is the fitted zero point. A fractional
  // zero point is dithered, carrying the residue from one sample to the next, so that the
  // average of the 32 calibration counts lands within 1/32 of a count of it.
  function automatic logic [15:0] calibrate();
    int ones;
    int below;
    cal_residue += cal_count;
    ones         = $rtoi($floor(cal_residue + 0.5));
    cal_residue -= ones;

    // The arbiters with the lowest thresholds fire first
    for (int i = 0; i < 16; i++) begin
      below = 0;
      for (int j = 0; j < 16; j++)
        below += threshold_ps[j] < threshold_ps[i] || (threshold_ps[j] == threshold_ps[i] && j < i);
      calibrate[i] = below < ones;
    end
  endfunction

  // Sample once an update, half an update after the controller edge, as smp_en does
  always @(posedge ck_div) begin
    #(4.0 * period_ps);

    // Lead of tap4 over the input edge one period later
    lead_ps = period_ps - delay_ps;
    if (!running) begin
      pd = 16'h0000;
    end else if (cal) begin
      take_cal_count();
      pd = calibrate();
    end else begin
      pd = decide(lead_ps);
    end
    count = $countones(pd);
    if (count < 0 || count > 16) flag($sformatf("count %0d is not 0 to 16", count));
  end

  initial begin
    pd = 16'h0000;
    foreach (threshold_ps[i]) threshold_ps[i] = 0.0;
  end

endmodule
