* FFE summing load
.subckt ffe_load outp outn vbp vdd vss

* loads, 15 segments a side
xrp vdd outp vss sky130_fd_pr__res_high_po w=0.35 l=15.5 m=15 mult=15 $ a cell's load resistor
xtp outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 m=15 mult=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a cell's load trim
xrn vdd outn vss sky130_fd_pr__res_high_po w=0.35 l=15.5 m=15 mult=15 $ matches xrp
xtn outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 m=15 mult=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xtp

cw_outp outp vss 5f $ wire
cw_outn outn vss 5f $ wire
.ends ffe_load
