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

Every figure below comes from the sign-off run of commit c2e7f2e (`.ci/run`, which calls `signoff run signoff/dll.toml`, on a clean clone, schematic netlists). Nothing on ASAP7 is drawn, and the real-number model is not built yet, so no figure comes from an extracted layout or from the model.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Line delay at coarse 0, fine 0 (range_low) | at most 250 ps | 161.6 ps | 242.7 ps | 109.1 ps |
| Line delay at coarse 31, fine 32 (range_high) | at least 400 ps | 718.3 ps | 1160.3 ps | 441.1 ps |
| Least overlap of adjacent coarse codes | at least 0.25 step | 0.52 | 0.54 | 0.51 |
| Every coarse and fine step lengthens the line | 1 | 1 | 1 | 1 |
| Fine unit | at most 1 ps (plan) | 0.85 ps | 1.41 ps | 0.50 ps |
| Coarse step in fine units | | 20.2 | 19.9 | 20.4 |
| Sampling margin, 2.5 and 4.0 GHz | at least 10 ps | 41.6 ps | 45.7 ps | 32.5 ps |
| Zero-point count, fixed-seed instance | 3 to 13 | 8 | 8 | 8 |
| Detector gain | | 5.5 counts/ps | 4.5 counts/ps | 5.5 counts/ps |
| Closed loop on transistors, 4.0 GHz: locked | 1 | 1 | 1 | 1 |
| Static phase error of tap4 after calibration | at most 3 ps | 0.08 ps | 0.16 ps | 0.33 ps |
| Static phase error before calibration (ZERO of 8) | reported | 0.08 ps | 0.20 ps | 0.33 ps |
| Deterministic jitter, worst phase | at most 5 ps | below 0.001 ps | 1.02 ps | below 0.001 ps |
| Analog power, 4.0 GHz, controller excluded | at most 3 mW (tt) | 0.85 mW | 0.70 mW | 1.07 mW |
| Static phase error, arbiter-bank wire loads doubled | reported | 0.08 ps | | |
| Least coarse overlap, arbiter-bank wire loads doubled | reported | 0.52 | | |
| Controller testbench failures / cases | 0 / at least 6 | 0 / 45 | | |
| Controller outputs unknown after reset | 0 | 0 | | |
| Routed controller: setup / hold slack, violations | at least 0 / 0, 0 | 98.6 ps / 18.9 ps, 0 | | |

The closed loop locks at every corner. Each run starts 5 fine units long with ZERO at 8, slews 2 units an update while the count is saturated, takes back the step taken blind, and locks 10 updates after tracking starts. It then writes the calibrated ZERO and locks again. A static error and a jitter are printed only from an 8-update window in which the lock flag is high at every update and fine moves by at most 2 units. At tt and ff the fine code holds one value through both windows, so the jitter is the simulator's floor. At ss fine alternates between 4 and 5 (1.41 ps a unit), which gives 1.02 ps on ph270. The fixed-seed arbiter instance counts 8 at the lock code at every corner, so the calibrated ZERO equals the uncalibrated one and the two static errors differ only by where the dither falls in the window.

The rows of the model (cold lock, relock, loop bandwidth, agreement with the transistors), the random-jitter budget, the supply-induced jitter and the phase spacing under mismatch are not built yet. They stand in `signoff/pending`, with every other part of the specification that is still open.

The transistor loop (924 devices, 79 ns) takes about 36 minutes of CPU a corner, and the whole sign-off run took 43 minutes on 8 cores and 215 CPU-minutes. Both are over the 30 minutes and 150 CPU-minutes that CI aims at, which the specification's two-run fallback is meant to bring down. It is not built yet and is listed in `signoff/pending`.

## Using it

You need the sign-off command `signoff`, ngspice 45 with the ASAP7 models under `$PDK_ROOT`, Icarus Verilog, Yosys with `read_slang`, and Python 3 with NumPy and pytest. signoff is the project's sign-off: it runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs the closed loop at the typical corner and prints its figures |
| `make check` | builds the controller's co-simulation, runs the short tests, then `signoff run signoff/dll.toml` whole |
| `make test` | runs the short tests of the measurement code |
| `make logic-tb` | runs the controller's self-checking testbench in Icarus |
| `make plots` | draws the datasheet plots from the last whole sign-off run (needs matplotlib) |

A whole sign-off run takes about 45 minutes on 8 cores, because the closed loop on transistors sets the critical path.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the levels above (segment, line, detector, top) |
| `rtl/` | the SystemVerilog controller and its user guide |
| `benches/` | ngspice decks and the command scripts that signoff runs |
| `pitch_skew/` | waveform measurements and generators used by the benches |
| `tb/` | the controller's testbenches and real-number loop model |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `flow/` | the controller's OpenROAD flow on the kit's standard cells |
| `doc/` | datasheet, design review and failure notes |
