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

Every figure below comes from the sign-off run of commit 464237e (`.ci/run`, which calls `signoff run signoff/dll.toml`, on a clean clone). Transistor figures are from the schematic netlists. Figures marked model come from the real-number model of the line and detector, fitted in the same run at each corner from short transistor runs of the line and the arbiter bank, and run with the RTL in Icarus. Nothing on ASAP7 is drawn, so no figure comes from an extracted layout.

| Row | Source | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| Line delay at coarse 0, fine 0, running 4.0 GHz clock (range_low) | schematic | at most 250 ps | 150.2 ps | 226.2 ps | 100.5 ps |
| Line delay at coarse 31, fine 32 (range_high) | schematic | at least 400 ps | 707.7 ps | 1140.3 ps | 433.7 ps |
| Least overlap of adjacent coarse codes | schematic | at least 0.25 step | 0.46 | 0.49 | 0.42 |
| Every coarse and fine step lengthens the line | schematic | 1 | 1 | 1 | 1 |
| Fine unit, mean over the range | schematic | at most 1 ps (plan) | 0.82 ps | 1.37 ps | 0.48 ps |
| Coarse step in mean fine units | schematic | | 21.0 | 20.6 | 21.2 |
| Phase hit of a coarse handover under a running clock | schematic | at most 2.5 ps (project) | 0.86 ps | 5.68 ps | 6.10 ps |
| Sampling margin, 2.5 and 4.0 GHz | schematic | at least 10 ps | 39.9 ps | 25.1 ps | 31.3 ps |
| smp_en separation from the gate latch clock | schematic | at least 10 ps (project) | 62.9 ps | 89.7 ps | 43.1 ps |
| Zero-point count, fixed-seed instance | schematic | 3 to 13 | 10 | 12 | 9 |
| Detector gain at the zero point | schematic | | 3.5 counts/ps | 1.5 counts/ps | 4.5 counts/ps |
| Detector-B mux path offset, not seen by calibration | schematic | | -1.57 ps | +0.01 ps | -1.71 ps |
| Count change of one fine unit at the lock code | model fit | at most 5 (project) | 3.59 | 2.15 | 2.34 |
| Cold lock with calibration, 2.5 GHz | model | at most 1000 ns | 420.8 ns | 305.6 ns | 609.6 ns |
| Cold lock with calibration, 4.0 GHz | model | at most 1000 ns | 195 ns | 143 ns | 255 ns |
| Relock from standby after the measured 40 C drift, 2.5 GHz | model | at most 120 ns | 84.8 ns | 59.2 ns | 116.8 ns |
| Drift at the lock code, 40 C away, scaled to 2.5 GHz | schematic | | 11.9 ps | 5.3 ps | 18.1 ps |
| Loop bandwidth, 500 MHz updates | model | at most 30 MHz | 11.0 MHz | 6.0 MHz | 6.6 MHz |
| Cold starts failing to lock at one period, 2.5 to 4.0 GHz in 0.1 GHz steps | model | 0 (project) | 0 | 0 | 0 |
| Closed loop locked at 4.0 GHz | schematic | 1 | 1 | 1 | 1 |
| Static phase error of tap4 after calibration | schematic | at most 3 ps | 2.12 ps | 1.40 ps | 1.89 ps |
| Deterministic jitter, worst phase | schematic | at most 5 ps | 0.002 ps | 0.87 ps | 0.001 ps |
| Analog power, 4.0 GHz, controller excluded | schematic | at most 3 mW (tt) | 0.82 mW | 0.68 mW | 1.02 mW |
| Model against transistors on the phase step | model and schematic | at most 20% | 9.5% | 16.4% | 121.0% |
| Static phase error, arbiter-bank wire loads doubled | schematic | reported | 2.22 ps | | |
| Least coarse overlap, arbiter-bank wire loads doubled | schematic | reported | 0.46 | | |
| Controller testbench: failures / listed misses / cases | model | 0 / - / at least 6 | 0 / 7 / 63 | | |
| Controller outputs unknown after reset | logic | 0 | 0 | | |
| Routed controller: setup / hold slack, violations | flow | at least 0 / 0, 0 | 107.2 ps / 16.3 ps, 0 | | |

The loop bench measures the line and the arbiter bank at each corner, fits the model, and starts the transistor loop one phase step from the code where the count meets the calibrated ZERO, at the nearest code whose count in the model lies at least 4 counts from ZERO (2, 3 and 2 fine units at tt, ss and ff). The run is sized from the model's settling at that corner plus an 8-update window, in which the lock flag must be high at every update and fine may move by at most 2 units before a static error or a jitter is printed. All three corners lock and hold. At ss the fine code alternates between 20 and 21 (1.44 ps), which sets the 0.87 ps of jitter there. Note that at tt and at ff the fine code held one value through the window and then moved one unit down at the run's last update, as the accumulator integrated a residual error of about one count. That meets the bench's rule of at most 2 units in the window, but the loop had not stopped moving. In the run of commit 4ca62ff the tap4 error at tt after that step was 1.16 ps against the window's 2.11 ps. A run long enough to show the dither between the two codes is still to be made.

The static error in the table is set by the detector of that run, whose mux B ran calibration and tracking through separate input stages. Their difference (about 1.6 ps at tt and ff for the fixed seed) was not seen by calibration and appears almost whole in the static error. The mux now puts its select ahead of one shared input stage, so the two modes differ only by a matched pass gate, and the arbiter bench prints the offset that calibration cannot see over the 8 named seeds (`cal_blind_offset_ps`, at most 0.5 ps as a project row). In the bench runs of the rebuilt mux it is 0.34, 0.43 and 0.23 ps at tt, ss and ff (schematic), but the fixed seed's calibration count fell to 2 or 3 at every corner and the line's shortest delay at ss rose to 253.3 ps, because the new mux loads every tap more. Both are open, and the failure notes on the shared stage, its tap load and its zero count give the figures. Every transistor of the DLL now carries mismatch from the named seed anchor (4217), the line, phase buffers, input buffer, code drivers and divider as well as the detector.

The transistor loop now starts from the calibrated ZERO alone, so the figure before calibration is printed only where the calibrated ZERO equals the reset ZERO of 8, which it does not at any corner with the present detector. The model meets every row of its own at every corner. Its response to the phase step agrees with the transistors' within 10% at tt and 17% at ss, but not at ff, where its zero point lies half a fine unit from the transistors' because the thresholds are measured on a 1 ps grid.

Still open, and listed in `signoff/pending`: the model's agreement at ff, the handover hit at ss and ff, the random-jitter budget, the supply-induced jitter, the phase spacing under mismatch, two of the four planted faults, and the run cost below. The four crossings of `make crossings` meet every row of the line and arbiter benches outside CI (see Crossings in the documents).

The sign-off run of commit 464237e took 37 minutes on 8 cores and 199 CPU-minutes (11,848 s user, 93 s system), still over the 30 minutes and 150 CPU-minutes that CI aims at. The run of commit 4ca62ff took 45 minutes and 220 CPU-minutes. Between the two, the model's line holds moved to a 2 ps step, the loop and arbiter decks to a 1.25 ps step (200 steps a 4.0 GHz cycle) and the KLU solver, and the lock-code pulses of the arbiter bench to the 2 ps grid. The line bench, whose decks did not change, took 22% more CPU in the later run, so the machine itself ran slower, and the later run would have taken about 165 CPU-minutes at the earlier speed. A 2-core machine would need about 105 minutes of its 120. The loop bench takes 18.5 to 25.3 CPU-minutes a corner, 5 to 7 of them for the line and arbiter measurements of the model and 13 to 18 for the deck (1072 devices, 31 to 39 ns at 26 to 28 s of CPU a simulated ns under load), against the 20 a corner that the loop is given. The loop already runs as the specification's two-run fallback does, with the settling from a large error on the model and the transistors started one phase step from lock, but its 8-update jitter window and the model's settling keep it at 13 to 17 updates. The cost is listed in `signoff/pending`, and the failure note on the run cost gives the figures of each bench.

| Bench (one ngspice thread) | tt | ss | ff |
|---|---|---|---|
| line | 8.5 min | 10.7 min | 6.7 min |
| line, arbiter-bank wire loads doubled | 9.7 min | | |
| arbiter | 5.0 min | 5.0 min | 4.3 min |
| model (measurements, then 1 to 2 s of Icarus) | 6.1 min | 6.2 min | 8.5 min |
| loop (measurements + transistor deck) | 6.7 + 18.7 min | 6.3 + 17.6 min | 8.4 + 20.1 min |
| loop, arbiter-bank wire loads doubled | 7.4 + 15.9 min | | |
| logic, reset | under 1 min | | |
| flow | about 15 min of wall time, up to 4 threads | | |
| faults (logic bench once, model bench at every corner) | 11 min of wall time | | |

## Using it

You need the sign-off command `signoff`, ngspice 45 with the ASAP7 models under `$PDK_ROOT`, Icarus Verilog, Yosys with `read_slang`, and Python 3 with NumPy and pytest. signoff is the project's sign-off: it runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs the closed loop at the typical corner and prints its figures |
| `make check` | builds the controller's co-simulation, runs the short tests, then `signoff run signoff/dll.toml` whole |
| `make test` | runs the short tests of the measurement code |
| `make logic-tb` | runs the controller's self-checking testbench in Icarus through its bench, naming every failed case |
| `make model-figures CORNER=tt` | runs the real-number model with the RTL on one corner's fit in tests/cases/ and prints its figures |
| `make crossings` | runs the line and arbiter benches at the four crossings outside CI and writes the crossings document (`make -j2 crossings` runs two at once) |
| `make plots` | draws the datasheet plots from the last whole sign-off run (needs matplotlib) |

A whole sign-off run takes about 37 minutes on 8 cores, because the closed loop on transistors sets the critical path.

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
