Ring tails and supply rejection, attempt 1: tails eight times as wide
=====================================================================

The ring stage's tail went from 96 to 768 µm (192 fingers) at the same length, the tail copy in
ring_bias from an eighth to half a tail, the replica half-tail (xgn) to 384 µm, and the replica
pair half (xgp) 14% wider so that its drain sits at the ring tail's. The vbn diode took half a tail
to hold vbn's pole against about 15 pF of tail gate, the sum diode's MIM (xcg) became 6.3 pF, and
the ring's and the delay cell's fixed node capacitors were retrimmed for the ring's speed and the
spacing (design notes: Tails at the edge of saturation, vbn's pole after the wide tails, Ring speed
after the wide tails).

Run: the whole sign-off of 8c2b9ec, alone on the machine, schematic and model.

Result: ring_tails 107.2 to 437.4 mV at band 15 fine 255 (at least 50 at every corner, met) and
ring_vddr_worst 23.2 to 34.8 ppm/mV (at most 50, met), with every other row met but the lane at sc:
there the lane made 13 errors in 127 checked bits, its ring running 2000 to 5700 ppm fast after its
first fine step, and the bench stopped on a code net that was mid-edge at the run's end. The run
took 255.1 CPU minutes; a ring deck of these circuits later took the same CPU seconds a time point
as the narrow tails' when the two ran side by side on a shared machine (tails bench at tt, 20.6
against 21.7 CPU seconds for 3784 and 3727 time points, development runs, schematic), so the
circuits do not double a deck's cost.
