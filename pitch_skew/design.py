"""Register values that the benches write"""

# Loop gain shift and slew step, the controller's reset values
GAIN = 4
SLEW = 4

# Lock window in counts, the reset value, held for the short window of a relock
LOCK_WINDOW = 3
LOCK_HOLD = 4

# Coarse step in fine units, the controller's reset value. The loop bench writes its own measurement.
STEP = 21
