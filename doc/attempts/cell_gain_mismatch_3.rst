Cell gain over mismatch, attempt 3: a four-cell replica
=======================================================

The replica was made four cells wide with the same step.

Run: the gain loop alone with its replica, 30 mismatch samples at tt, development runs, schematic.

Result: the gain's sigma fell only from 2.4% to 2.1%. Runs with one group's mismatch set near zero
put the rest on the replica pair's offset (1.8% of gain), the step segment (0.7%), the cell itself
(0.6%) and the amplifier and bridge (0.4%). A chopped replica or about eight times the replica
current is what remains.
