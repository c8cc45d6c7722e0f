Fine step, attempt 2: a fixed fine span of 22%
==============================================

The fine DAC spanned 22% of the tail current in every band, on the same bank.

Run: blocks bench at tt and ss, development runs, schematic and model.

Result: adjacent bands 0.97% apart at ss (band_overlap, at least 1%), and the model's wander at tt
rose to 0.083 UIpp (at most 0.08) through the larger fine step. The fine step exceeded 160 ppm in
the top bands.
