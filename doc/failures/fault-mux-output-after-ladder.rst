Planted mux fault after the offset ladder
=========================================

The planted fault tests/faults/mux_fast_output.patch gives the detector mux a 12-fin output stage. Before the arbiters carried their offset ladder, its faster edges squeezed the thresholds together, the fixed seed's calibration count at ff fell to 2, and the model's cold lock at 2.5 GHz failed, so the fault was caught by the cold_lock row at ff (sign-off run of commit 264969c).

With the ladder the thresholds are spread by design, and the same patch moves the fixed seed's count at ff from 6 to 7 at every rate. The model bench of the patched tree at ff met every row: cold lock 625.6 ns at 2.5 GHz, relock 59.2 ns, no failed start in the rate sweep, 1.59 counts a fine unit (model bench run through `signoff sim` on the merged tree after the ladder, schematic). The ladder that covers the skew between the two muxes covers this slip as well.

The fault stays in signoff/dll.toml and its miss stands in the pending list. A second circuit fault on the ladder itself, tests/faults/ladder_unit.patch (the ladder's loads written in aF), is caught by the cold lock at ff, where the count at 2.5 GHz falls back to 2 (model bench of the patched tree at ff: cold lock 1500 ns, seven failed starts in the rate sweep).
