* y0's network at rest, for the offset decks

* input buffer current
ibias vdd ibuf dc 50u $ ring_bias's copy of iref

* FFE bias
* ffe_bias's gain loop on the ring's nominal iffe, with iload sunk by an nfet diode as ring_bias takes it. The
* band code sits mid range; it switches capacitance only, so y0's common mode does not depend on it.
iiffe vdd iffe dc 42u $ ring_bias's copy of the ring tail at 500 MHz
xfb iffe vbn vbp iload iff iffn vdd 0 ffe_bias
xsink iload iload 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc {vdd}

* input buffer at rest, for x0's common mode
xterm padp padn vcm vdd 0 rx_term
xbuf padp padn x0p x0n ibuf vdd 0 rx_buffer

* line cell closed on itself, for y1's common mode
xline y1n y1p y1p y1n vbn vbp b0 b1 b2 b3 vdd 0 ffe_delay

* y0 as in the FFE core, D6 and the main tap at code 24 on D6's load
xd6 y1p y1n y0p y0n vbn vbp b0 b1 b2 b3 vdd 0 ffe_delay
xmain x0p x0n y0p y0n vbn 0 0 0 vdd vdd b0 b1 b2 b3 vdd 0 ffe_tap
cyp y0p 0 80f $ the other eight samplers' inputs
cyn y0n 0 80f $ as cyp
