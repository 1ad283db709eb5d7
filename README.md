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

Every figure below comes from the sign-off run of commit 19fb9bd (`.ci/run`, which calls `signoff run signoff/dll.toml`, on a clean clone with an empty HOME). Transistor figures are from the schematic netlists, with every transistor carrying the threshold offsets of the named seed anchor (4217). Figures marked model come from the real-number model of the line and detector, fitted in the same run at each corner from short transistor runs of the line and the arbiter bank, and run with the RTL in Icarus. Nothing on ASAP7 is drawn, so no figure comes from an extracted layout. That run ended SIGNOFF OPEN: every row that failed, and the planted mux fault that is no longer caught, stand in `signoff/pending`.

| Row | Source | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| Line delay at coarse 0, fine 0, running 4.0 GHz clock (range_low) | schematic | at most 250 ps | 159.0 ps | 236.5 ps | 107.4 ps |
| Line delay at coarse 31, fine 32 (range_high) | schematic | at least 400 ps | 691.6 ps | 1094.5 ps | 431.1 ps |
| Least overlap of adjacent coarse codes | schematic | at least 0.25 step | 0.47 | 0.49 | 0.42 |
| Every coarse and fine step lengthens the line | schematic | 1 | 1 | 1 | 1 |
| Worst carry against the mean coarse step (carry_spread) | schematic | at most 2 units (project) | 1.35 | 1.32 | 1.22 |
| Fine unit, mean over the range | schematic | at most 1 ps (plan) | 0.79 ps | 1.30 ps | 0.47 ps |
| Coarse step in mean fine units | schematic | | 20.9 | 20.5 | 21.3 |
| Phase hit of a coarse handover at carries 7 and 15, both ways, four clock phases, ph0 to ph270 and tap4 | schematic | at most 2.5 ps (project) | 60.2 ps | 86.0 ps | 29.5 ps |
| Sampling margin, 2.5 and 4.0 GHz | schematic | at least 10 ps | 34.9 ps | 43.3 ps | 26.8 ps |
| smp_en separation from the gate latch clock | schematic | at least 10 ps (project) | 24.6 ps | 36.6 ps | 17.9 ps |
| Zero-point count of the fixed seed at 4.0, 3.2 and 2.5 GHz | schematic | 3 to 13 | 6, 6, 6 | 6, 6, 6 | 6, 6, 6 |
| Offset that calibration cannot see, mean plus 3 sigma over 8 named seeds (cal_blind_offset) | schematic | at most 0.5 ps (project) | 0.36 ps | 0.45 ps | 0.25 ps |
| Detector gain at the zero point | schematic | | 1.75 counts/ps | 1.0 counts/ps | 2.5 counts/ps |
| Each adjacent phase spacing, worst pair, mean plus 3 sigma over 30 seeds, 4.0 GHz (phase_spacing) | schematic | at most 5 ps | 8.21 ps | 10.29 ps | 6.87 ps |
| Move of one phase spacing over four fine codes at the lock code, no mismatch (spacing_fine_move) | schematic | at most 0.1 ps (project) | 0.066 ps | 0.142 ps | 0.040 ps |
| Count change of one fine unit at the lock code | model fit | at most 5 (project) | 1.05 | 1.07 | 1.36 |
| Cold lock with calibration, 2.5 GHz | model | at most 1000 ns | 555.2 ns | 440.0 ns | 734.4 ns |
| Cold lock with calibration, 4.0 GHz | model | at most 1000 ns | 213 ns | 165 ns | 291 ns |
| Relock from standby after the 40 C drift measured at the 2.5 GHz lock code, each allowed sign | model | at most 120 ns, 90 ns (project) | 62.4 ns | 36.8 ns | 75.2 ns |
| Drift of the 2.5 GHz lock code 40 C away (tt both ways, ss cooling, ff warming) | schematic | | -14.8 and +11.4 ps | -5.1 ps | +17.7 ps |
| Loop bandwidth at shift 4, 500 MHz updates | model | at most 30 MHz | 5.8 MHz | 5.9 MHz | 7.9 MHz |
| Cold starts failing to lock at one period, 2.5 to 4.0 GHz in 0.1 GHz steps | model | 0 (project) | 0 | 0 | 0 |
| Bad codes and handovers more than 2 units off in the model's runs (code_errors) | model | 0 (project) | 0 | 0 | 0 |
| Starts with delay(0,0) at 251 and 252 ps that report a range failure | model | reported | 2 of 2 | 2 of 2 | 2 of 2 |
| Closed loop locked at 4.0 GHz, DLL on its supply network | schematic | 1 | 1 | 1 | 1 |
| Static phase error of tap4 after calibration | schematic | at most 3 ps | 0.06 ps | 0.62 ps | 0.05 ps |
| Deterministic jitter, worst phase | schematic | at most 5 ps | 0.64 ps | 0.13 ps | 0.59 ps |
| Analog power, 4.0 GHz, controller excluded | schematic | at most 3 mW (tt) | 0.85 mW | 0.70 mW | 1.06 mW |
| Model against transistors, integrator state over 8 updates after a phase step | model and schematic | at most 20% | 8.1% | 8.1% | 16.4% |
| Static phase error, arbiter-bank wire loads doubled | schematic | reported | 1.00 ps | | |
| Phase spacing, arbiter-bank wire loads doubled | schematic | reported | 8.59 ps | | |
| Least coarse overlap, arbiter-bank wire loads doubled | schematic | reported | 0.47 | | |
| Controller testbench: failures / listed misses / cases | model | 0 / - / at least 6 | 0 / 11 / 84 | | |
| Controller outputs unknown after reset | logic | 0 | 0 | | |
| Routed controller: setup / hold slack, violations | flow | at least 0 / 0, 0 | 9.7 ps / 16.9 ps, 0 | | |

The detector's two inputs now carry their route from the line, 0.5 fF each on tap0 and tap4, and the line carries equal stubs on taps 1 to 3. The spacing bench runs the line and phase buffers at 4.0 GHz at each corner's lock code, first without mismatch at four consecutive fine codes and then over 30 fixed seeds. The arbiter bank's estimated wire loads, what doubling them does to the static error, phase spacing and overlap, and what a drawn bank must hold are in the document on the arbiter bank's wire loads. A planted slip in the bank's routes (the q route load of every arbiter on its stack node) is caught by the zero point.

Still open, and listed in `signoff/pending`: the phase spacing under mismatch, which misses 5 ps at every corner because the phase buffers and the delay cells each spread a spacing by 1 to 2 ps (three sizings tried at tt, the best 5.24 ps, none kept; see the failure note on the phase spacing under mismatch), the spacing's move with the fine code at ss, the handover hit, the random-jitter budget, the supply-induced jitter, the planted mux fault that the ladder no longer lets any row catch, eleven listed misses of the controller testbench, and the run cost below. Outside CI, `make crossings` was last run on the circuits of commit acbcdb9 (see the crossings document).

The sign-off run of commit 19fb9bd took 83.9 minutes on 8 cores and 439 CPU-minutes, far over the 30 minutes and 150 CPU-minutes that CI aims at. The spacing bench adds about 64 CPU-minutes (30 seeds at each corner and at doubled loads), and the layout fault reruns the arbiter bench at every corner. The model bench reads the thresholds and the calibration counts of three rates from one arbiter deck, which took 14 to 20 CPU-minutes a corner against 17 to 22 before. CPU figures move by up to a fifth between runs with the machine's load.

| Bench (ngspice CPU, one thread) | tt | ss | ff |
|---|---|---|---|
| line (sweep, running-clock handovers) | 12.7 min | 18.5 min | 10.0 min |
| line, arbiter-bank wire loads doubled (no handover deck) | 8.2 min | | |
| arbiter (lock codes, mux-pair deck, main deck) | 9.2 min | 9.2 min | 10.5 min |
| spacing (lock code, fine move, 30 seeds) | 14.5 min | 16.9 min | 17.1 min |
| spacing, arbiter-bank wire loads doubled | 15.3 min | | |
| model (table, lock code, drifts, thresholds and counts by rate, then Icarus) | 16.8 min | 20.2 min | 14.2 min |
| loop (local fit, phase-step deck, steady-dither deck) | 25.6 min | 24.0 min | 28.5 min |
| loop, arbiter-bank wire loads doubled | 27.4 min | | |
| faults (logic bench once, model bench at every corner for each of two circuit faults, arbiter bench at every corner for the layout fault) | 29 min of wall time | | |
| logic, reset | under 1 min | | |
| flow | 14 min of wall time, up to 4 threads | | |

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
| `make spacing-plot` | draws doc/spacing_tt.png from a spacing bench run at tt (`SPACING_RUN` names its folder) |
| `make spacing-blocks LOCK="6 1"` | runs the named seeds at tt with mismatch on one block group at a time, at the lock code that the spacing run printed, outside sign-off |

A whole sign-off run takes about 95 minutes on 8 cores, because the planted circuit faults rerun the model bench at every corner after the loop benches.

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
