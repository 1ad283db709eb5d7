Zero-point count at ss with mismatch on the tap0 path
=====================================================

With the anchor instance (seed 4217) on every transistor, the arbiter bench at ss reads a count of 14 with cal high at the lock code (coarse 0, fine 19), against at most 13. It reads 13 at code 0 and 16 at coarse 31 and 2.5 GHz. These are development runs on the circuits and benches of commit e892cc3, all at the same lock code.

The bench was run three more times with some of its tap-path cells at zero mismatch and the detector unchanged. With every tap-path cell at zero the count is 12, as in the sign-off run of commit 464237e. With only the tap0 path at zero (input buffer, lead cell, segment 0's cell A and phase buffer 0) it is also 12. With only the two dividers at zero it stays at 14. The tap0 edge, shaped by the anchor's values on the input buffer, the lead cell and its loads, therefore moves the count by 2. In calibration both detector inputs come from tap0, through mux A's in0 and mux B's in1, and at ss the difference between those two paths depends on the edge they see (see the note Mux mismatch that calibration cannot see). The same cells move the mux path offset at ss from +0.01 to +0.57 ps. With the tap0 path at zero and the tap4 path at the anchor's values it is -2.03 ps.

Nothing is changed yet. The fix belongs with the detector mux, whose two paths must respond alike to the edges that the line gives them, or with a calibration through the tracking path.
