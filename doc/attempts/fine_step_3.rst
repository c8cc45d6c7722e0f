Fine step, attempt 3: a fine span that follows the band bank
============================================================

The fine diode in ring_bias takes 40 fixed units and 1, 3, 6 and 11 more for each band bit that is
low, so the fine LSB goes as one over one plus the bank's share, like the band step. The bank's
weights are exactly binary.

Run: blocks bench at tt, ss, sc and ff, development runs, schematic and model.

Result: fine step 230, 194, 238 and 240 ppm at tt, ss, sc and ff (at most 160), each at band 15;
band_overlap at least 1.14% and fine_span at least 1.09% at every corner. The ring's frequency
follows its current as about I^0.28 to I^0.31, and with 16 bands over its spread the top bands
step about 3.5%, so a span that covers the step plus 1% puts the first code's step near 190 ppm at
the corner with the smallest exponent. A bank graded to equal frequency steps would still need
about 165 ppm.
