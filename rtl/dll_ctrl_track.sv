// DLL tracking step

module dll_ctrl_track
  import dll_ctrl_pkg::*;
(
  input  logic [4:0]        count,
  input  logic [7:0]        zero,
  input  logic [2:0]        shift,
  input  logic [3:0]        slew,
  input  logic [5:0]        coarse_step,
  input  logic [4:0]        coarse,
  input  logic [5:0]        fine,
  input  logic [4:0]        acc,
  input  logic [1:0]        saturated_last,
  input  logic [1:0]        slewed_last,
  input  logic              long_slew,
  input  logic              long_last,
  output logic signed [9:0] error,
  output logic [1:0]        saturated,
  output logic [1:0]        slewed,
  output logic              take_back,
  output logic              range_end,
  output logic [4:0]        coarse_next,
  output logic [5:0]        fine_next,
  output logic [4:0]        acc_next,
  output logic signed [7:0] delta
);

  logic signed [11:0] scaled;
  logic signed [11:0] half;
  logic signed [11:0] increment;
  logic signed [12:0] sum;
  logic signed [7:0]  carry;
  logic signed [7:0]  step;
  logic signed [7:0]  slew_step;
  logic signed [7:0]  back_step;
  logic signed [7:0]  target;
  logic signed [7:0]  landed;

  always_comb begin
    // Error in sixteenths of a count
    error = $signed({1'b0, count, 4'b0000}) - $signed({2'b00, zero});

    // Scale to the accumulator's 32nds, rounded to nearest
    scaled    = 12'(error) <<< 1;
    half      = (shift == 3'd0) ? 12'sd0 : (12'sd1 <<< (shift - 3'd1));
    increment = (scaled + half) >>> shift;

    // Integrate and take the carry
    sum      = $signed({8'b0, acc}) + 13'(increment);
    carry    = 8'(sum >>> 5);
    acc_next = 5'(sum);

    // A slew field of 0 would stall the slew, so it counts as 1
    // Both step sizes depend on registers alone, so the count's path gains no logic.
    step      = (slew == 4'd0) ? 8'sd1 : $signed({4'b0, slew});
    slew_step = long_slew ? step <<< 1 : step;
    back_step = long_last ? step <<< 1 : step;

    // Slew on a second saturated count in the same direction
    // The count lags the code by two updates, so the slew that follows the one
    // which reached the linear range was taken blind. The first count that is no
    // longer saturated in the slew's direction takes that step back.
    saturated = {count == 5'd16, count == 5'd0};
    slewed    = saturated & saturated_last;
    take_back = |slewed_last && !(|(saturated & slewed_last));
    if (|slewed) begin
      delta    = (count == 5'd16) ? slew_step : -slew_step;
      acc_next = acc;
    end else if (take_back) begin
      delta    = (slewed_last == 2'b10) ? -back_step : back_step;
      acc_next = ACC_START;
    end else begin
      delta = carry;
    end

    // Hand over to the next coarse code past either end of fine
    target      = $signed({2'b00, fine}) + delta;
    coarse_next = coarse;
    range_end   = 1'b0;
    landed      = target;
    if (target > 8'sd32) begin
      if (coarse == 5'd31) range_end = 1'b1;
      else begin
        coarse_next = coarse + 5'd1;
        landed      = target - $signed({2'b00, coarse_step});
      end
    end else if (target < 8'sd0) begin
      if (coarse == 5'd0) range_end = 1'b1;
      else begin
        coarse_next = coarse - 5'd1;
        landed      = target + $signed({2'b00, coarse_step});
      end
    end

    // Clamp fine to its range
    if (landed > 8'sd32)     fine_next = 6'd32;
    else if (landed < 8'sd0) fine_next = 6'd0;
    else                     fine_next = 6'(landed);
  end

endmodule
