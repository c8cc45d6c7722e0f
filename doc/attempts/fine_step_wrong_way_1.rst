Fine step wrong-way excursion, attempt 1: level devices driven through followers
================================================================================

The fine DAC steers each unit between the sum diode and a dump held at its voltage, twins of the
fine units step each gate generator's level device source through a resistor, and each level
device's gate is driven by a source follower from its drain. Each bit has one steering switch a
side and a dummy on each steered node; followers from 32 to 256 µm at 2.3 to 18 µA were tried.

Run: ring step decks of the blocks bench's ring run (70 ns, the step at 30 ns against a run with the
codes held), one LSB up at the 500 MHz codes at tt, sc and ff and the carry 63 to 64 at ss,
development runs, schematic.

Result: the frequency moved against the step by 29 to 72% of its change at tt and by 170% at the
carry at ss (row at most 5%). The tail moved ahead of the trims, and at the carry the switches'
charge kicked gp0 and ffs the wrong way.
