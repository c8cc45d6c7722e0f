* Ring bias stand-in
.subckt ring_bias iref b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 vbn vbp iffe ibuf iload iff iffn vdd vss
rref iref vss 10k
bcode vbn vss v = 0.4*(1
+ + 0.04*((v(f0)+2*v(f1)+4*v(f2)+8*v(f3)+16*v(f4)+32*v(f5)+64*v(f6)+128*v(f7))/v(vdd) - 128)/256)
rvbp vbp vss 1meg
rload iload vss 10k
iffe_src vdd iffe 50u
ibuf_src vdd ibuf 50u
.ends ring_bias
