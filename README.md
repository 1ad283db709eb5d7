# pitch-skew

pitch-skew is transistor-level clocking IP on open PDKs. Its first product is a four-phase delay-locked loop on ASAP7, the receive clock of a quad-lane forwarded-clock serial receiver. It takes a 2.5 to 4.0 GHz forwarded clock and drives four phases, 90 degrees apart, to every lane. A line of four equal delay segments is servoed to one period by a stochastic detector of 16 NAND arbiters, whose mismatch spread turns their count into a multi-level phase error. A zero-point calibration stores the count seen with both detector inputs on one edge, and the SystemVerilog controller holds the count at that value. Between bursts the DLL sleeps with its codes kept.

The circuits are hand-written SPICE on the ASAP7 predictive models at 0.7 V, simulated in ngspice with estimated wire loads and junction areas. The design is pre-layout, so every figure below comes from a schematic or from the model.

```
 ck_in ─► dll_inbuf ─┬─ ck_ref ───────────────────────────► dll_div8 ─► ck_div, smp_en ─► dll_ctrl (SV)
  (gate, split)      │                                                                     │ coarse[4:0]
                     └─ lead ─► tap0 ─► seg0 ─► tap1 ─► seg1 ─► tap2 ─► seg2 ─► tap3 ─► seg3 ─► tap4
                                 │               │               │               │             │
                            phase_buf       phase_buf       phase_buf       phase_buf     dummy buf
                                ph0            ph90           ph180           ph270
  tap0, tap4 ─► 2 x dll_pd_mux (cal) ─► 16 x dll_arbiter ─► 16 x dll_pd_flop ─► pd[15:0] ─► dll_ctrl
  mux A fan-out ─► dll_smp_clk (smp_en, delay) ─► ck_smp ─► flops
```

## Results

Every figure below comes from the sign-off run of commit acbcdb9 (`.ci/run`, which calls `signoff run signoff/dll.toml`, on a clean clone with an empty HOME). Transistor figures are from the schematic netlists, with every transistor carrying the threshold offsets of the named seed anchor (4217). Figures marked model come from the real-number model of the line and detector, fitted in the same run at each corner from short transistor runs of the line and the arbiter bank, and run with the RTL in Icarus. Nothing on ASAP7 is drawn, so no figure comes from an extracted layout. That run ended SIGNOFF FAIL only because the zero point at ff read 2 against 3 to 13, which then went into `signoff/pending`. The clean-clone run of commit 264969c gave the same figures and ended SIGNOFF OPEN, in 40.5 minutes and 220 CPU-minutes.

| Row | Source | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| Line delay at coarse 0, fine 0, running 4.0 GHz clock (range_low) | schematic | at most 250 ps | 154.3 ps | 228.7 ps | 104.7 ps |
| Line delay at coarse 31, fine 32 (range_high) | schematic | at least 400 ps | 686.1 ps | 1085.0 ps | 427.8 ps |
| Least overlap of adjacent coarse codes | schematic | at least 0.25 step | 0.48 | 0.48 | 0.41 |
| Every coarse and fine step lengthens the line | schematic | 1 | 1 | 1 | 1 |
| Worst carry against the mean coarse step (carry_spread) | schematic | at most 2 units (project) | 1.22 | 1.71 | 1.37 |
| Fine unit, mean over the range | schematic | at most 1 ps (plan) | 0.79 ps | 1.29 ps | 0.47 ps |
| Coarse step in mean fine units | schematic | | 20.9 | 20.6 | 21.3 |
| Phase hit of a coarse handover at carries 7 and 15, both ways, four clock phases, ph0 to ph270 and tap4 | schematic | at most 2.5 ps (project) | 61.4 ps | 87.6 ps | 28.4 ps |
| Sampling margin, 2.5 and 4.0 GHz | schematic | at least 10 ps | 39.4 ps | 45.9 ps | 11.3 ps |
| smp_en separation from the gate latch clock | schematic | at least 10 ps (project) | 23.4 ps | 34.9 ps | 17.2 ps |
| Zero-point count of the fixed seed at 4.0, 3.2 and 2.5 GHz | schematic | 3 to 13 | 3, 3, 3 | 6, 4, 3 | 3, 3, 2 |
| Offset that calibration cannot see, mean plus 3 sigma over 8 named seeds (cal_blind_offset) | schematic | at most 0.5 ps (project) | 0.36 ps | 0.45 ps | 0.25 ps |
| Detector gain at the zero point | schematic | | 3.5 counts/ps | 2.75 counts/ps | 3.25 counts/ps |
| Count change of one fine unit at the lock code | model fit | at most 5 (project) | 3.14 | 3.95 | 1.65 |
| Cold lock with calibration, 2.5 GHz | model | at most 1000 ns | 440.0 ns | 305.6 ns | 644.8 ns |
| Cold lock with calibration, 4.0 GHz | model | at most 1000 ns | 197 ns | 143 ns | 263 ns |
| Relock from standby after the measured 40 C drift, 2.5 GHz | model | at most 120 ns | 100.8 ns | 52.8 ns | 110.4 ns |
| Drift at the lock code, 40 C away, scaled to 2.5 GHz | schematic | | 11.4 ps | 5.6 ps | 17.8 ps |
| Loop bandwidth, 500 MHz updates | model | at most 30 MHz | 9.3 MHz | 12.4 MHz | 4.5 MHz |
| Cold starts failing to lock at one period, 2.5 to 4.0 GHz in 0.1 GHz steps | model | 0 (project) | 0 | 0 | 0 |
| Closed loop locked at 4.0 GHz | schematic | 1 | 1 | 1 | 1 |
| Static phase error of tap4 after calibration | schematic | at most 3 ps | 0.14 ps | 0.02 ps | 0.16 ps |
| Deterministic jitter, worst phase | schematic | at most 5 ps | 0.001 ps | 1.06 ps | 0.001 ps |
| Analog power, 4.0 GHz, controller excluded | schematic | at most 3 mW (tt) | 0.85 mW | 0.70 mW | 1.07 mW |
| Model against transistors on the phase step | model and schematic | at most 20% | 8.8% | 57.9% | 71.2% |
| Static phase error, arbiter-bank wire loads doubled | schematic | reported | 0.18 ps | | |
| Least coarse overlap, arbiter-bank wire loads doubled | schematic | reported | 0.48 | | |
| Controller testbench: failures / listed misses / cases | model | 0 / - / at least 6 | 0 / 6 / 63 | | |
| Controller outputs unknown after reset | logic | 0 | 0 | | |
| Routed controller: setup / hold slack, violations | flow | at least 0 / 0, 0 | 96.4 ps / 17.4 ps, 0 | | |

The detector's mux now puts its select ahead of one shared input stage, so calibration and tracking run through the same stage and differ only by a matched pass gate. The offset that calibration cannot see fell from about 1.6 ps for the fixed seed to 0.06 to 0.09 ps, and the static error from 2.12, 1.40 and 1.89 ps (sign-off run of 464237e) to 0.14, 0.02 and 0.16 ps. The coarse bank's bits 0 to 3 carry the same plate a switch fin, so every carry lies within 2 fine units of the mean coarse step at every corner, where the 3 to 4 carry was about 6 units short before. The mux loads every tap more than the old one, so the rail pull-downs of the delay cell are LVT and every plate is 5% larger, which holds code 0 at ss at 228.7 ps.

Still open, and listed in `signoff/pending`: the zero point at ff (2 at 2.5 GHz against 3 to 13), whose cause is the spread of the skew between the two muxes against the arbiters' spread, the model's agreement at every corner, the handover hit, now measured at the heaviest carries, the random-jitter budget, the supply-induced jitter, the phase spacing under mismatch, two of the four planted faults, the controller and model repairs of the design review's M rows, and the run cost below. The loop bench runs the transistors twice, a phase step for the comparison with the model and a run from the steady dither for the jitter window, which costs about a quarter more CPU than the single run before it. Outside CI, `make crossings` on the same circuits found the divider stalling at 4.0 GHz at ss and -40 C, 0.71 ps of offset that calibration cannot see there, and the carry spread over its 2 units at three of the four crossings (see the crossings document), which are listed too.

The sign-off run of commit acbcdb9 took 42 minutes on 8 cores and 241 CPU-minutes (14,374 s user, 83 s system), over the 30 minutes and 150 CPU-minutes that CI aims at. The line bench's handovers at the heaviest carries, the arbiter bench's mux-pair deck and its two more rates, and the loop's longer run added to it. On a 2-core machine the run would need about 125 minutes, more than CI's 120.

| Bench (ngspice CPU, one thread) | tt | ss | ff |
|---|---|---|---|
| line | 16.8 min | 22.3 min | 13.4 min |
| line, arbiter-bank wire loads doubled | 15.6 min | | |
| arbiter (lock codes, mux-pair deck, main deck) | 10.8 min | 10.5 min | 12.0 min |
| model (line and detector measurements, then seconds of Icarus) | 6.1 min | 4.9 min | 6.8 min |
| loop (measurements + transistor deck) | 4.6 + 21.8 min | 4.5 + 18.0 min | 5.8 + 23.3 min |
| loop, arbiter-bank wire loads doubled | 5.4 + 14.3 min | | |
| logic, reset | under 1 min | | |
| flow | 9.3 min of wall time, up to 4 threads | | |
| faults (logic bench once, model bench at every corner) | 4.5 min of wall time | | |

## Using it

You need the sign-off command `signoff`, ngspice 45 with the ASAP7 models under `$PDK_ROOT`, Icarus Verilog, Yosys with `read_slang`, and Python 3 with pip. `make` installs NumPy, pytest and matplotlib from requirements.txt on first use. signoff is the project's sign-off: it runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | installs the Python packages of requirements.txt on first use, builds the controller's co-simulation and runs the closed loop once at the typical corner, showing the bench's log as it runs |
| `make check` | builds the controller's co-simulation, runs the short tests, then `signoff run signoff/dll.toml` whole |
| `make test` | runs the short tests of the measurement code |
| `make logic-tb` | runs the controller's self-checking testbench in Icarus through its bench, naming every failed case |
| `make model-figures CORNER=tt` | runs the real-number model with the RTL on one corner's fit in tests/cases/ and prints its figures |
| `make crossings` | runs the line and arbiter benches at the four crossings outside CI and writes the crossings document (`make -j2 crossings` runs two at once) |
| `make plots` | draws the datasheet plots from the last whole sign-off run |

A whole sign-off run takes about 42 minutes on 8 cores, because the closed loop on transistors sets the critical path.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the levels above (segment, line, detector, top) |
| `rtl/` | the SystemVerilog controller and its user guide |
| `benches/` | ngspice decks and the command scripts that signoff runs |
| `pitch_skew/` | waveform measurements and generators used by the benches |
| `tb/` | the controller's testbenches and its hand-set loop model |
| `model/` | the real-number models of the line and detector, and their closed loop with the controller |
| `tests/` | short tests; `tests/cases/` holds the fitted corners and the listed misses of the controller's testbench, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `flow/` | the controller's OpenROAD flow on the kit's standard cells |
| `doc/` | datasheet, design review and failure notes |
