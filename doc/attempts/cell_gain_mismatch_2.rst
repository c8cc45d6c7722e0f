Cell gain over mismatch, attempt 2: a load-segment step on a two-cell replica
=============================================================================

The step is one load segment carrying two segments' current, twice the cell's own drop at every
corner, on a replica two cells wide, with a folded-cascode amplifier on a bridge that has no path
to ground. A plain 0.4 V step was tried on the way and spread the corners by 8%.

Run: ffe_mismatch bench, 30 mismatch samples at tt, development run, schematic.

Result: the cell's DC gain read 0.954 to 1.086, 8 of 30 samples outside 0.97 to 1.03, while the
locked corners' nominal gain held within 1.004 to 1.008.
