* Equaliser stand-in
.subckt ffe_core x0p x0n y0p y0n iffe iload m0 m1 m2 m3 m4 q0 q1 q2 q3 q4 b0 b1 b2 b3 vdd vss
riffe iffe vss 10k
iload_src vdd iload 5u
bx x 0 v = v(x0p)-v(x0n)
tline x 0 xd 0 z0=50 td=500p
rterm xd 0 50
bmain wm 0 v = (v(m0)+2*v(m1)+4*v(m2)+8*v(m3)+16*v(m4))/(31*v(vdd))
bpost wp 0 v = 0.8*(v(q0)+2*v(q1)+4*v(q2)+8*v(q3)+16*v(q4))/(31*v(vdd))
bsum s 0 v = v(wm)*v(x) - v(wp)*v(xd)
rs s sf 1k
cs sf 0 0.06p
bp y0p vss v = 1.15 + 0.5*v(sf)
bn y0n vss v = 1.15 - 0.5*v(sf)
.ends ffe_core
