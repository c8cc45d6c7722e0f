Fine step, attempt 1: a fixed fine span of 14.5%
================================================

The fine DAC added 255 equal units spanning 14.5% of the tail current in every band, with a binary
band bank whose weights were 1 : 2.03 : 4.14 : 8.42.

Run: blocks bench at tt, development run, schematic and model.

Result: adjacent bands 0.06% apart at tt (band_overlap, at least 1%), so the fine range no longer
covered the band steps of the top bands. The fine step stayed under 160 ppm only because the span
was too small to serve its purpose.
