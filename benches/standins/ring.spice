* Ring stand-in
.subckt ring vbn vbp b0 b1 b2 b3 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
bph 0 ph i = 6.283185307*1.25e9*v(vbn)*(1 + 0.03*((v(b0)+2*v(b1)+4*v(b2)+8*v(b3))/v(vdd) - 8))*(time > 0 ? 1 : 0)
cph ph 0 1
rph ph 0 1e15
bp0 p0 vss v = 1.4 + 0.25*sin(v(ph))
bp1 p1 vss v = 1.4 + 0.25*sin(v(ph) - 0.785398163)
bp2 p2 vss v = 1.4 + 0.25*sin(v(ph) - 1.570796327)
bp3 p3 vss v = 1.4 + 0.25*sin(v(ph) - 2.356194490)
bp4 p4 vss v = 1.4 - 0.25*sin(v(ph))
bp5 p5 vss v = 1.4 - 0.25*sin(v(ph) - 0.785398163)
bp6 p6 vss v = 1.4 - 0.25*sin(v(ph) - 1.570796327)
bp7 p7 vss v = 1.4 - 0.25*sin(v(ph) - 2.356194490)
rload vdd vss 600
.ends ring
