* FFE summing load
.subckt ffe_load outp outn vbp vdd vss

* symmetric loads
xdoutp outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the cell's diode
xboutp outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ a cell's load
xdoutn outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xdoutp
xboutn outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ matches xboutp

cw_outp outp vss 5f $ wire
cw_outn outn vss 5f $ wire
.ends ffe_load
