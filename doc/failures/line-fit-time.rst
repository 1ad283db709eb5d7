Line figures for the model over their CPU aim
=============================================

The model's line figures were meant to take at most 3 CPU-minutes at ss. Measured at ss they take 258 s of ngspice CPU for 16.5 ns of simulated time (162 s for code 0, full fine and the five bits, 66 s for two fine codes and the longest code, 31 s for the lock code at 85 C). Three things hold the time up. The code drivers add 148 devices to the line deck, about a quarter more CPU a nanosecond. Every run starts with six settling cycles, because the released plates start from vss at the operating point (see "Released plates settle over many cycles"). At ss the holds of bits 3 and 4 and of the longest code run slower than 4.0 GHz, because faster pulses die in the line (see "Pulses lost under a running clock at ss").
