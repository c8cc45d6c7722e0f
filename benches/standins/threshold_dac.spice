* Threshold DAC stand-in
.subckt threshold_dac c0 c1 c2 c3 c4 c5 thrp thrn vdd vss
bp thrp vss v = 1.0 + 0.15*(v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5))/(63*v(vdd))
bn thrn vss v = 1.0 - 0.15*(v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5))/(63*v(vdd))
.ends threshold_dac
