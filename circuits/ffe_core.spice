* FFE core
.subckt ffe_core x0p x0n y0p y0n iffe iload iff iffn m0 m1 m2 m3 m4 q0 q1 q2 q3 q4 b0 b1 b2 b3 vdd vss

* bias
xbias iffe vbn vbp iload iff iffn vdd vss ffe_bias

* input line
xd1 x0p x0n x1p x1n vbn vbp b0 b1 b2 b3 vdd vss ffe_delay
xd2 x1p x1n x2p x2n vbn vbp b0 b1 b2 b3 vdd vss ffe_delay
xd3 x2p x2n x3p x3n vbn vbp b0 b1 b2 b3 vdd vss ffe_delay

* taps, post crossed
xmain x0p x0n y0p y0n vbn m0 m1 m2 m3 m4 b0 b1 b2 b3 vdd vss ffe_tap
xpost x3p x3n y3n y3p vbn q0 q1 q2 q3 q4 b0 b1 b2 b3 vdd vss ffe_tap
xload y3p y3n vbp vdd vss ffe_load

* output line
xd4 y3p y3n y2p y2n vbn vbp b0 b1 b2 b3 vdd vss ffe_delay
xd5 y2p y2n y1p y1n vbn vbp b0 b1 b2 b3 vdd vss ffe_delay
xd6 y1p y1n y0p y0n vbn vbp b0 b1 b2 b3 vdd vss ffe_delay
.ends ffe_core
