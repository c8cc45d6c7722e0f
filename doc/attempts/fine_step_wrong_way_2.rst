Fine step wrong-way excursion, attempt 2: the switches' charge at a carry
=========================================================================

As attempt 1, with the twins cascoded, a 1.6 pF MIM on the sum diode, and three ways of keeping
the steering switches' charge off gp0 and ffs at a carry: dummies sized on the carry 63 to 64 at ss
(switches 0.67 and 1.05 µm against 0.42 µm dummies), weak inverters that give the switch gates 2 ns
edges, and cascodes above the switches in place of below them.

Run: ring step decks as attempt 1, the carries 63 to 64 (ss) and 127 to 128 (tt, ss, sc, ff),
development runs, schematic.

Result: the sized dummies cancelled the carry at ss to within 0.1 mV on gp0 but left 0.2 mV the
wrong way at 127 to 128 at tt and 0.6 mV on ffs at sc (the ring 50 to 300% the wrong way). The slow
edges left both switches of a pair off near mid-rail, the twins' drains collapsed and ffs moved
55 mV. The cascodes above the switches left the idle side's source floating, which the MSB's units
took about 4 ns to recharge, and the ring moved 3000 ppm the wrong way.
