Tap loads that change with cal
==============================

The first shared-stage mux had one pass gate per input and nothing behind the gate that was off. In calibration tap0 then carried two open pass gates and two input stages while tap4 carried none, so at ss tap0 rose 2.4 ps later and tap4 2.5 ps earlier than in tracking. Both detector inputs follow tap0 in calibration, and the edge that each mux sees through its closed gate moved with tap4, so the count took an offset that tracking does not have. With 2-fin and 3-fin SLVT pass gates the mean over the anchor, birch and cobalt seeds was -0.12 and -0.16 ps at tt (development runs of the mux-pair deck of the arbiter bench, schematic), a third of the 0.5 ps that the whole offset may take.

Each input now has a second pass gate into a spare copy of the shared stage, opened when its own pass gate is closed. Every tap carries one open gate and one stage in either mode, and the mean over the 8 named seeds fell to -0.03 ps at tt.
