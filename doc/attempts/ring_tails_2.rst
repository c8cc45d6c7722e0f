Ring tails and supply rejection, attempt 2: eight-times tails with a stronger trim-gate sink
============================================================================================

Attempt 1's circuits, with the trim-gate follower's sink (xgfs) at 74 µA in place of 4.6 µA
(design note: Ring's trim gate at sc). Lane-only reruns on attempt 1's trained state at sc had
given 13 errors at 4.6 µA, 1 at 18.4 µA and 0 at 37 and 74 µA.

Run: the whole sign-off of 01722fd, schematic and model, on a machine shared with development lane
runs (its CPU time is not quoted).

Result: the logic trained at band 5 fine 189 at sc, and the lane there made 3 errors in 127
checked bits, its sampling instant 0.145 UI from the eye's centre (at most 0.1) and its ring 3032
ppm fast of 500 MHz over the checked bits, against 352 ppm in its snapshot. Scratch decks of that
lane at the same codes (schematic) restarted from the snapshot's state: the ring ran 386 ppm fast
over its first 8 ns and 3297 ppm at 33 ns. Holding the trim gate (vbp) at its mean over the
snapshot's last 2 ns gave −1600 ppm at first and −53 ppm at 33 ns; holding iload instead, 146 to
1300 ppm; g1 or vbn alone changed little. At sc the wide tails set vbp near 0.12 V, the floor at
which the sink's units stay saturated, so the trim gate's loop recovers slowly from the restart's
ground bounce (design note: Trim gate's follower after the lane's restart). Both new rows were met
in this run too (ring_tails 108 to 438 mV, ring_vddr_worst 23.3 to 35.0 ppm/mV); the lane at sc, a
row met before, was not.
