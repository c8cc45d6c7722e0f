* FFE summing load
.subckt ffe_load outp outn vbp vdd vss

* symmetric loads
xdoutp outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the cell's diode
xboutp outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ a cell's load
xdoutn outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xdoutp
xboutn outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ matches xboutp

* node capacitance
xmcp vss outp vss vss sky130_fd_pr__nfet_01v8 w=2.255 l=5 nf=1 ad=0.6539 as=0.6539 pd=5.09 ps=5.09 $ the cell's gate capacitor: y3 keeps a cell node's time constant
xmcn vss outn vss vss sky130_fd_pr__nfet_01v8 w=2.255 l=5 nf=1 ad=0.6539 as=0.6539 pd=5.09 ps=5.09 $ matches xmcp

cw_outp outp vss 5f $ wire
cw_outn outn vss 5f $ wire
.ends ffe_load
