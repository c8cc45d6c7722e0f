Ring tails and supply rejection, attempt 3: tails four times as wide
====================================================================

The ring stage's tail at 384 µm (96 fingers), the tail copy in ring_bias at 48 µm (an eighth of a
tail, as before), the replica half-tail (xgn) at 192 µm, with the trim-gate sink (xgfs) at 37 µA
as on the tree; the node capacitors, the vbn diode and xcg as on the tree.

Runs: tails bench at tt, ss, sc and ff; band_ends bench at ss, sc and ff; blocks bench at ss;
development runs, schematic.

Result: ring_tails 269.3, 67.0, 171.0 and 439.5 mV at tt, ss, sc and ff (at least 50, met; the
plan's 80 at ss is not), the replica half-tail the smallest at every corner. The smallest
adjacent-band overlap at sc fell to 0.997% (band_overlap_ends, at least 1%, met before at 1.04%),
so the ring's fixed node capacitor would need the retrim that attempt 1 took, and vbn's pole with
about 7.5 pF of tail gate on a diode at an eighth of a tail would need attempt 1's larger diode.
The blocks bench at ss stopped before it reached ring_vddr_worst: the ring's run at band 0 fine 0
did not settle in its short run, and its long run gave 6 rising crossings after 40 ns where 7 are
needed, the slow bias settling that attempt 1 met before its vbn diode grew. The review's trial of
four-times tails had read 72 ppm/mV at ss band 13 fine 232, the ring alone on an ideal vddr
(doc/design_review.rst, Y4; at most 50), so the row was not expected to be met at this width.
