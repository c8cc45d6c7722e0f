Tautap FFE gain loop under mismatch

* supply
vsup vdd 0 dc {vdd}

* band code 8, mid range
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc {vdd}

* ring bias at fine code 128, feeding both gate generators
iref vdd iref dc 50u
vf0 f0 0 dc 0
vf1 f1 0 dc 0
vf2 f2 0 dc 0
vf3 f3 0 dc 0
vf4 f4 0 dc 0
vf5 f5 0 dc 0
vf6 f6 0 dc 0
vf7 f7 0 dc {vdd}
xrbias iref b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 vbnr vbpr iffe ibuf iload iff iffn vdd 0 ring_bias
xbufload ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FFE gain loop with its replica and the vdda generator
xfbias iffe vbn vbp iload iff iffn vdd 0 ffe_bias

* line cell closed on itself, for the cell's input common mode
xline y1n y1p y1p y1n vbn vbp b0 b1 b2 b3 vdd 0 ffe_delay

* cell under test, with a differential step in series with its inputs
vcp inp y1p dc 0
vcn inn y1n dc 0
xcell inp inn outp outn vbn vbp b0 b1 b2 b3 vdd 0 ffe_delay

* ring stage closed on itself, for the stage's input common mode
xrline r1n r1p r1p r1n vbnr vbpr b0 b1 b2 b3 vdd 0 ring_stage

* ring stage under test
vrp rinp r1p dc 0
vrn rinn r1n dc 0
xstage rinp rinn routp routn vbnr vbpr b0 b1 b2 b3 vdd 0 ring_stage

.control
let cell_gain = 0
let ring_stage_gain = 0
let y0_cm_v = 0
let cell_high = 0
let ring_high = 0

* take the cell output's common mode at rest
op
let y0_cm_v = (v(outp) + v(outn)) / 2
destroy all

* step both inputs by +2.5 mV and then -2.5 mV differential
alter vcp dc = 1.25m
alter vcn dc = -1.25m
alter vrp dc = 1.25m
alter vrn dc = -1.25m
op
let cell_high = v(outp) - v(outn)
let ring_high = v(routp) - v(routn)
alter vcp dc = -1.25m
alter vcn dc = 1.25m
alter vrp dc = -1.25m
alter vrn dc = 1.25m
op
let cell_gain = (cell_high - (v(outp) - v(outn))) / 5m
let ring_stage_gain = (ring_high - (v(routp) - v(routn))) / 5m
destroy all

print cell_gain
print ring_stage_gain
print y0_cm_v

* the CPU seconds of every analysis above, as ngspice times them
rusage time
.endc
.end
