* Ring oscillator
.subckt ring vbn vbp b0 b1 b2 b3 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* four stages, crossed at stage 0
xs0 p7 p3 p0 p4 vbn vbp b0 b1 b2 b3 vdd vss ring_stage
xs1 p0 p4 p1 p5 vbn vbp b0 b1 b2 b3 vdd vss ring_stage
xs2 p1 p5 p2 p6 vbn vbp b0 b1 b2 b3 vdd vss ring_stage
xs3 p2 p6 p3 p7 vbn vbp b0 b1 b2 b3 vdd vss ring_stage
.ends ring
