Fine step wrong-way excursion, attempt 3: the circuits as committed
===================================================================

The circuits of attempt 2 with the dummies of the first kind, a 64 µm follower at 4.6 µA, and the
ring's feed-forward 20% over the cells' density.

Run: blocks bench at tt, ss, sc and ff, development runs of the commit that holds these circuits
(schematic, against the model's table of the same run).

Result: the largest wrong-way excursion of one LSB up and down at the 500 MHz codes is 11% at tt,
6% at ss, 40% at sc and 28% at ff, and the step 127 to 128 moves 102%, 110%, 445% and 75% of its
change the wrong way (row at most 5%). A triode switch into the sum diode gives gp0 a share of its
channel charge that changes with the corner, so no fixed dummy cancels it, and the trims still
trail the tail by a nanosecond or two after the smaller steps.
