Fine step settling, attempt 2: level devices driven through followers
=====================================================================

As attempt 1, with each level device's gate driven by a source follower from its drain (a loop
that holds the device at the loop's copy), one steering switch a bit with dummies on the steered
nodes, and followers from 32 to 256 µm at 2.3 to 18 µA.

Run: ring step decks as attempt 1, one LSB up at the 500 MHz codes at tt, sc and ff and the carry
63 to 64 at ss, development runs, schematic.

Result: the one-LSB steps reached 0.9 to 1.1 of their change at 16 ns at tt and sc, but the carry
at ss reached only about 0.4 (row at least 0.8): the tail moved ahead of the trims, the switches'
charge kicked gp0 and ffs, and a follower small enough to keep the loop fast rang by up to 45% at
tt and ff.
