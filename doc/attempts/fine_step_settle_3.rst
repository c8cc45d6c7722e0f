Fine step settling, attempt 3: cascoded twins and a slower tail
===============================================================

As attempt 2, with a follower of 64 µm at 4.6 µA, the twins cascoded like the fine units, a
1.6 pF MIM on the sum diode so that the tail moves at the trims' pace, and the ring's feed-forward
20% over the cells' density.

Run: blocks bench at tt, ss, sc and ff, development runs of the commit that holds these circuits
(schematic, against the model's table of the same run).

Result: one LSB up and down at the 500 MHz codes reach 0.89 and 0.86 of their change at 16 ns at
tt, 0.78 and 0.81 at ss, 1.19 and 1.13 at sc and 0.90 and 0.83 at ff; the step 127 to 128 reaches
0.62, 0.61, 1.29 and 0.68 (row at least 0.8). At that carry seven switches into the sum diode turn
off and one turns on, and the share of a triode switch's channel charge that reaches gp0 changes
with the corner, so its half-size dummy does not cancel it: gp0 moves 0.2 mV the wrong way at tt,
twice the step's own change.
