// DLL controller definitions

package dll_ctrl_pkg;

  // Register addresses
  localparam logic [3:0] ADDR_CTRL    = 4'h0;
  localparam logic [3:0] ADDR_STATUS  = 4'h1;
  localparam logic [3:0] ADDR_COARSE  = 4'h2;
  localparam logic [3:0] ADDR_FINE    = 4'h3;
  localparam logic [3:0] ADDR_ZERO    = 4'h4;
  localparam logic [3:0] ADDR_GAIN    = 4'h5;
  localparam logic [3:0] ADDR_LOCKWIN = 4'h6;
  localparam logic [3:0] ADDR_STEP    = 4'h7;

  // CTRL bits
  localparam int CTRL_ENABLE    = 0;
  localparam int CTRL_CALIBRATE = 1;
  localparam int CTRL_TRACK     = 2;
  localparam int CTRL_MANUAL    = 3;

  // Reset values
  // GAIN holds shift 4. The arbiters' offset ladder moves the count by only 0.6 to
  // 1.2 a fine unit, which puts the closed-loop bandwidth at 3 to 7 MHz at shift 4.
  // STEP is the line's mean carry, 20.5 to 21.3 fine units over the corners.
  localparam logic [3:0] CTRL_RESET    = 4'h0;
  localparam logic [7:0] ZERO_RESET    = 8'h80;
  localparam logic [7:0] GAIN_RESET    = 8'h44;
  localparam logic [7:0] LOCKWIN_RESET = 8'h3f;
  localparam logic [5:0] STEP_RESET    = 6'd21;

  // Sequencer timing in updates
  localparam int FINE_FULL     = 32;
  localparam int FILL_UPDATES  = 4;
  localparam int CAL_SETTLE    = 4;
  localparam int CAL_SAMPLES   = 32;
  localparam int BLANK_UPDATES = 2;
  localparam int RELOCK_HOLD   = 4;
  localparam int LOSS_RUN      = 8;

  // The slew step doubles after this many slews in a row
  // Twice the reset step is 7.2, 11.5 and 4.1 ps at tt, ss and ff, under twice
  // the detector's linear range, so the take-back still lands next to it.
  localparam int SLEW_GROW = 4;

  // Tracking after a wake runs this much faster than GAIN until it locks or
  // for GEAR_UPDATES at most, never below WAKE_SHIFT_MIN
  // A shift under 2 gives a gain per update near or above 1 on every fit, where
  // the register's extra update makes the loop cycle.
  localparam logic [2:0] WAKE_GEAR      = 3'd2;
  localparam logic [2:0] WAKE_SHIFT_MIN = 3'd2;
  localparam int         GEAR_UPDATES   = 16;

  // A wake that has not locked within WAKE_UPDATES, or that has moved the line
  // by WAKE_TRAVEL fine units, starts the search again
  // The largest 40 C drift of the fits is 37.5 units (ff at its 2.5 GHz lock
  // code), and a rate change that reads the held line on the wrong side of the
  // detector moves it at least 100 ps, 77 units at ss.
  localparam int         WAKE_UPDATES   = 48;
  localparam int         WAKE_TRAVEL    = 64;

  // Counts in a row, sampled at coarse 0 and fine 0 and below ZERO, before the range fails
  localparam int RANGE_RUN     = 2;

  // Drop lock on this many counts outside the window in the last OUTSIDE_SPAN updates
  localparam int OUTSIDE_SPAN  = 8;
  localparam int OUTSIDE_LIMIT = 3;

  // Coarse search sign threshold
  localparam logic [4:0] SEARCH_MID = 5'd8;

  // Accepted coarse step measurement in fine units
  // The fine range covers at least 1.25 coarse steps, so a real carry is at most
  // 25 units, and a result under half of that comes from a misread sample.
  localparam logic [5:0] STEP_MIN = 6'd12;
  localparam logic [5:0] STEP_MAX = 6'd25;

  // Fine code of the search's direction probe at coarse 0
  // Half of full fine (8 to 23 ps over the corners) stays inside the
  // tap-leading band, which is as wide as the margin to the input fall.
  localparam logic [5:0] PROBE_FINE = 6'd16;

  // Start the accumulator at one half so that the first carry needs half a
  // fine unit of error in either direction.
  localparam logic [4:0] ACC_START = 5'd16;

  // Calibration limits as sums of 32 counts
  localparam int CAL_SUM_MIN = 3 * CAL_SAMPLES;
  localparam int CAL_SUM_MAX = 13 * CAL_SAMPLES;

  typedef enum logic [2:0] {
    ST_IDLE    = 3'd0,
    ST_FILL    = 3'd1,
    ST_CAL     = 3'd2,
    ST_SEARCH  = 3'd3,
    ST_TRACK   = 3'd4,
    ST_STANDBY = 3'd5,
    ST_BLANK   = 3'd6,
    ST_MANUAL  = 3'd7
  } state_t;

  typedef enum logic [2:0] {
    PHASE_SCAN  = 3'd0,
    PHASE_PROBE = 3'd1,
    PHASE_FULL  = 3'd2,
    PHASE_PAIR  = 3'd3,
    PHASE_BELOW = 3'd4,
    PHASE_ABOVE = 3'd5
  } phase_t;

  typedef enum logic [1:0] {
    SIGN_NONE  = 2'd0,
    SIGN_TAP   = 2'd1,
    SIGN_INPUT = 2'd2
  } sign_t;

endpackage
