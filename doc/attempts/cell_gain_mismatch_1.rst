Cell gain over mismatch, attempt 1: a half-size replica with a 60 mV step
=========================================================================

ffe_bias held a half-size replica of a delay cell at a gain of 1.02 by comparing its output over a
fixed 60 mV input step through resistor sums that divided to ground.

Run: offset deck with ffe_bias in place, 30 mismatch samples at tt, schematic.

Result: the replica's gain settled from 0.48 to 1.59 and y0's common mode from 0.59 to 1.62 V. The
replica pair's offset (sigma about 9.5 mV) against the 60 mV step put about 20% sigma into the
loop's gain.
