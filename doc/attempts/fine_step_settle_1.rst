Fine step settling, attempt 1: steered DAC and feed-forward into diode-connected level devices
==============================================================================================

The fine DAC steers each unit between the sum diode and a dump held at its voltage, and twins of
the fine units step each gate generator's level diode source through a resistor, so the trim gates
follow the tail current without the gain loop. The level devices stay diode-connected, on about
1 µA at tt.

Run: ring step deck of the blocks bench's ring run, one LSB up at the 500 MHz codes (band 7, fine
177 to 178), 70 ns with the step at 30 ns against a run with the codes held, tt, development run,
schematic.

Result: no wrong-way excursion, but the ring reached about 100 of its 161 ppm change at 16 ns (0.6,
row at least 0.8). The trim gate followed the level diode's source with a time constant of about
10 ns, its diode carrying about 1 µA into some 250 fF of gates and drains.
