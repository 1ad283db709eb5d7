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

Every figure below comes from the sign-off run of commit b3b8310 (`.ci/run`, which calls `signoff run signoff/dll.toml`, on a clean clone with an empty HOME). Every row of the line, spacing, divider and supply benches and of the flow read as in the run of commit af07182 to the last digit, and the detector's new offset ladder moves the rows of the arbiter, model and loop benches. The random-jitter row comes from budget bench reruns on the commit after it. The zero_point_rest row comes from arbiter bench runs arb_tt, arb_ss and arb_ff of commit 0b1fb74, on the same circuits. Transistor figures are from the schematic netlists, with every transistor carrying the threshold offsets of the named seed anchor (4217). Figures marked model come from the real-number model of the line and detector, fitted in the same run at each corner from short transistor runs of the line and the arbiter bank, and run with the RTL in Icarus. Nothing on ASAP7 is drawn, so no figure comes from an extracted layout. That run ended SIGNOFF OPEN: every row that failed, and the planted mux fault that no row catches, stand in `signoff/pending`.

| Row | Source | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| Line delay at coarse 0, fine 0, running 4.0 GHz clock (range_low) | schematic | at most 250 ps | 103.5 ps | 149.1 ps | 72.5 ps |
| Line delay at coarse 31, fine 32, under a clock slow enough to pass it (range_high) | schematic | at least 400 ps | 724.2 ps | 1149.0 ps | 449.3 ps |
| Least overlap of adjacent coarse codes | schematic | at least 0.25 step | 0.37 | 0.38 | 0.35 |
| Every coarse and fine step lengthens the line | schematic | 1 | 1 | 1 | 1 |
| Worst carry against the mean coarse step (carry_spread) | schematic | at most 2 units (project) | 2.22 | 3.55 | 2.88 |
| Fine unit, mean over the range | schematic | at most 1 ps (plan) | 0.90 ps | 1.50 ps | 0.54 ps |
| Coarse step in mean fine units | schematic | | 21.1 | 20.5 | 21.6 |
| Phase hit of a coarse handover at carries 7 and 15, both ways, four clock phases, ph0 to ph270 and tap4 | schematic | at most 2.5 ps (project) | edge lost (326 ps) | edge lost (512 ps) | 29.1 ps |
| Sampling margin, 2.5 and 4.0 GHz | schematic | at least 10 ps | 42.6 ps | 24.4 ps | 23.0 ps |
| smp_en separation from the gate latch clock | schematic | at least 10 ps (project) | 48.8 ps | 65.2 ps | 38.3 ps |
| Zero-point count of the fixed seed at 4.0, 3.2 and 2.5 GHz | schematic | 3 to 13 | 7, 7, 7 | 7, 7, 7 | 7, 7, 7 |
| Instances whose calibration count lies outside 3 to 13, worst of 4.0, 3.2 and 2.5 GHz (zero_point_spread) | schematic, estimate | at most 0.3% (project) | 0.009% | 0.000% | 0.026% |
| Instances that can rest more than 3 ps from the zero point after calibration, 4.0 GHz (zero_point_rest) | schematic, estimate | at most 0.3% (project) | 5.97% | 15.79% | 0.99% |
| Offset that calibration cannot see, mean plus 3 sigma over 8 named seeds (cal_blind_offset) | schematic | at most 0.5 ps (project) | 0.37 ps | 0.45 ps | 0.27 ps |
| Detector gain at the zero point | schematic | | 1.5 counts/ps | 0.75 counts/ps | 2.0 counts/ps |
| Widest gap between thresholds within 3 ps of the zero point (dead band) | schematic | reported | 2.00 ps | 2.00 ps | 2.00 ps |
| Divider output periods that are not 8 input periods, 4.4 GHz, 8 named seeds, at -40 and 125 C (divider_count) | schematic | 0 (project) | 0, 0 | 0, 0 | 0, 0 |
| Each adjacent phase spacing, worst pair, mean plus 3 sigma over 30 seeds, 4.0 GHz (phase_spacing) | schematic | at most 5 ps | 2.96 ps | 3.52 ps | 2.94 ps |
| Move of one phase spacing over four fine codes at the lock code, no mismatch (spacing_fine_move) | schematic | at most 0.1 ps (project) | 0.078 ps | 0.118 ps | 0.056 ps |
| Count change of one fine unit at the lock code | model fit | at most 5 (project) | 1.16 | 0.65 | 1.19 |
| Cold lock with calibration, 2.5 GHz | model | at most 1000 ns | 568.0 ns | 465.6 ns | 721.6 ns |
| Cold lock with calibration, 4.0 GHz | model | at most 1000 ns | 291 ns | 251 ns | 343 ns |
| Relock from standby after the 40 C drift measured at the 2.5 GHz lock code, each allowed sign | model | at most 120 ns, 90 ns (project) | 68.8 ns | 36.8 ns | 84.8 ns |
| Drift of the 2.5 GHz lock code 40 C away (largest) | schematic | | -13.2 ps | -4.8 ps | +17.4 ps |
| Loop bandwidth at shift 4, 500 MHz updates | model | at most 30 MHz | 6.5 MHz | 3.5 MHz | 6.7 MHz |
| Cold starts failing to lock at one period, 2.5 to 4.0 GHz in 0.1 GHz steps | model | 0 (project) | 0 | 0 | 0 |
| Bad codes and handovers more than 2 units off in the model's runs (code_errors) | model | 0 (project) | 0 | 0 | 0 |
| Starts with delay(0,0) at 251 and 252 ps that report a range failure | model | reported | 2 of 2 | 2 of 2 | 2 of 2 |
| Closed loop locked at 4.0 GHz, DLL on its supply network | schematic | 1 | 1 | 1 | 1 |
| Static phase error of tap4 after calibration, on the anchor instance (a die whose calibration count lies in the ladder's outer part can lock several ps from the zero point, see zero_point_rest) | schematic | at most 3 ps | 0.60 ps | 0.50 ps | 0.16 ps |
| Static phase error of tap4 before calibration, at the reset ZERO of 8 on the run's thresholds | schematic | reported | 0.11 ps | 1.70 ps | 0.72 ps |
| Deterministic jitter, worst phase, in a window without a coarse handover | schematic | at most 5 ps | 0.12 ps | 0.12 ps | 0.11 ps |
| Analog power, 4.0 GHz, controller excluded | schematic | at most 3 mW (tt) | 2.45 mW | 1.79 mW | 3.45 mW |
| Model against transistors, integrator state over 8 updates after a phase step | model and schematic | at most 20% | 0% | 0% | 0% |
| Added random jitter, worst phase, 10 kHz to 2 GHz (estimate) | model budget | at most 1 ps rms | 0.268 ps | 0.422 ps | 0.183 ps |
| Supply-induced jitter, worst phase, 10 mV amplitude at 50 MHz | schematic | at most 6 ps (stretch) | 7.05 ps | 7.31 ps | 5.18 ps |
| Static phase error, arbiter-bank wire loads doubled | schematic | reported | 0.21 ps |  |  |
| Phase spacing, arbiter-bank wire loads doubled | schematic | reported | 3.09 ps | | |
| Least coarse overlap, arbiter-bank wire loads doubled | schematic | reported | 0.37 | | |
| Controller testbench: failures / listed misses / cases | model | 0 / - / at least 6 | 0 / 27 / 163 | | |
| Controller outputs unknown after reset | logic | 0 | 0 | | |
| Routed controller: setup / hold slack, violations | flow | at least 0 / 0, 0 | 80.4 ps / 18.8 ps, 0 | | |

The delay cell is five times its first cut, with its banks, switches, keepers and code drivers scaled together so that its own RC and its range are kept, and each phase buffer tapers from a 16-fin input in four stages of fan-out at most 4 from its tap's true rail. That brought the phase spacing under its 5 ps at every corner. The divide-by-8 is built from static C2MOS flops, and every device in the IP is drawn at the kit's 20 nm gate length, with the sampling clock's longer devices made as stacks. A divider bench counts the divider's output periods at 4.4 GHz from the input buffer's real edge over the 8 named seeds at -40 and 125 C at every corner. The controller now searches again when a wake travels too far, finds no lock or saturates at coarse 31, sets loss of lock on every fall of the lock flag, bounds its wake gear, keeps its codes once calibration is done, and ends the search at coarse 0 when the coarse-0 probe sees the count fall (see the controller's guide). The static error before calibration is printed at every corner, from the same run's measured thresholds at the reset ZERO of 8.

The detector's offset ladder keeps its six middle loads at 0.035 fF steps and steps the ten outer ones by 0.14 fF, so that a calibration count of 3 to 13 covers 3 sigma of the skew between the muxes at every rate and corner. The skew is widest at the 2.5 GHz lock code (1.41, 1.77 and 1.21 ps sigma at tt, ss and ff). On the earlier ladder the arbiter bench estimated 3.12%, 2.11% and 8.17% of instances outside 3 to 13, which fail calibration and never lock (arbiter bench runs zs1_arb_tt, _ss and _ff, schematic, estimate; failure note on the calibration count outside 3 to 13). The wider ladder costs detector gain near lock at ss and lengthens the relock at ff to 84.8 ns. The controller testbench now runs on fits of the present circuits in tests/cases, and its 27 failing cases are listed with their causes.

The random-jitter budget estimates the jitter that the DLL adds from .noise at the bias points of the switching cycle, weighted by the impulse sensitivity from charge kicks, and the input buffer sets most of it. The supply bench runs the line and phase buffers on the DLL's supply network with the codes held and 50 MHz of ripple on the source. A fifth planted fault, flop 2 of the divider with its slave on its master's clock phases, is caught by the divider bench.

Still open, and listed in `signoff/pending`: the rest point after calibration, which on 5.97%, 15.79% and 0.99% of instances at tt, ss and ff can lie more than 3 ps from the zero point (failure note on the loop resting far from the zero point), the carry spread of the wider cell, the handover hit, which now loses an edge in flight at tt and ss, the spacing's move with the fine code at ss, the supply-induced jitter (a stretch row, 7.05 and 7.31 ps at tt and ss against 6 ps, because the supply network passes 50 MHz and every stage slows by about 2.2% for 10 mV), the planted mux fault that no row catches, 27 listed misses of the controller testbench (among them track-only starts that raise the lock flag while the loop still settles, because the 3-count window spans 4.5 to 10 ps on the new ladder, and an ss wake to 4.0 GHz that locks at two periods after handovers with a STEP measured on the short 7 to 8 carry), and the run cost below. Outside CI, `make crossings` ran on these circuits: at the four crossings the carry spread and the handover hit miss as at the corners, and at ss, -40 C and 0.665 V the offset that calibration cannot see reads 0.698 ps against 0.5 ps (crossings document, and the pending list). The new ladder and its zero_point_spread row have not run at the crossings.

The sign-off run of commit b3b8310 took 82.5 minutes on 8 cores and 499 CPU-minutes (51.7 minutes of benches, then 30.6 minutes of planted faults), over the 60 minutes that a landing may take here and far over the 30 minutes and 150 CPU-minutes that CI aims at. The run of commit af07182 took 74.6 minutes and 423 CPU-minutes. The run of commit d3510ea, which adds the zero_point_rest row and changes no circuit, took 87.0 minutes and 511 CPU-minutes (49.9 minutes of benches and 36.7 minutes of planted faults). The wider ladder moves the loop bench's phase step into the ladder's outer part, so the model settles 36 to 40 updates after the step (58 with the arbiter-bank wire loads doubled), and the loop decks grow to 38 to 40 CPU-minutes a corner and 51 with the doubled loads, which now ends the bench phase. The arbiter bench adds its skew-pair deck. The planted faults run after every bench on two cores each (see the failure note on the run cost). CPU figures move by up to a fifth between runs with the machine's load.

| Bench (ngspice CPU, one thread) | tt | ss | ff |
|---|---|---|---|
| line (sweep, running-clock handovers) | 12.1 min | 16.2 min | 9.3 min |
| line, arbiter-bank wire loads doubled (no handover deck) | 4.7 min | |  |
| arbiter (lock codes, mux-pair deck, skew-pair deck, main deck) | 13.2 min | 12.1 min | 13.7 min |
| divider (8 seeds at 4.4 GHz) | 6.8 min for both temperatures | 7.3 min for both temperatures | 8.1 min for both temperatures |
| spacing (lock code, fine move, 30 seeds) | 11.2 min | 14.2 min | 11.6 min |
| spacing, arbiter-bank wire loads doubled | 9.6 min | |  |
| model (table, lock code, drifts, thresholds and counts by rate, then Icarus) | 11.1 min | 12.1 min | 11.8 min |
| loop (local fit, one closed-loop deck) | 38.1 min | 38.5 min | 39.6 min |
| loop, arbiter-bank wire loads doubled | 51.4 min | |  |
| budget (warm run, charge kicks, .noise) | 3.4 min | 3.2 min | 2.8 min |
| supply (lock code, ripple run) | 6.3 min | 5.9 min | 6.3 min |

## Using it

You need the sign-off command `signoff`, ngspice 45 with the ASAP7 models under `$PDK_ROOT`, Icarus Verilog, Yosys with `read_slang`, and Python 3 with pip. `make` installs NumPy, pytest and matplotlib from requirements.txt on first use. signoff is the project's sign-off: it runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | installs the Python packages of requirements.txt on first use, builds the controller's co-simulation and runs the closed loop once at the typical corner, showing the bench's log as it runs and keeping the sign-off command's report in `build/signoff_loop_tt.txt` |
| `make check` | builds the controller's co-simulation, runs the short tests and the controller's lint, then `signoff run signoff/dll.toml` whole, which runs the controller's testbench and reset test itself |
| `make test` | runs the short tests of the measurement code |
| `make logic-tb` | runs the controller's self-checking testbench in Icarus through its bench, naming every failed case |
| `make model-figures CORNER=tt` | runs the real-number model with the RTL on one corner's fit in tests/cases/ and prints its figures |
| `make crossings` | runs the line and arbiter benches at the four crossings outside CI and writes the crossings document (`make -j2 crossings` runs two at once) |
| `make plots` | draws the datasheet plots from the last whole sign-off run |
| `make spacing-plot` | draws doc/spacing_tt.png from a spacing bench run at tt (`SPACING_RUN` names its folder) |
| `make budget-plot` | draws doc/phase_noise_tt.png from a budget bench run at tt (`BUDGET_RUN` names its folder) |
| `make layout-plot` | draws doc/controller_layout.png from the routed controller's GDS that the flow bench left in build/flow, with KLayout's Python module (`KLAYOUT_PYTHON`, by default `$PYTHON_EXE`) |
| `make spacing-blocks LOCK="8 6"` | runs the named seeds at tt with mismatch on one block group at a time, at the lock code that the spacing run printed, outside sign-off |

A whole sign-off run takes about 83 minutes on 8 cores, because the loop bench's four runs start first and the planted faults rerun the model and arbiter benches at every corner after the benches.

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
| `doc/` | datasheet, design review, the arbiter bank's wire loads, and failure notes |
