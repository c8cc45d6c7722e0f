* FFE delay cell
.subckt ffe_delay inp inn outp outn vbn vbp vdd vss

* tail and pair
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5 $ 24 fingers: 0.15 V of overdrive keeps the replica sinks saturated at sc
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=3.56 l=0.15 nf=2 ad=0.5162 as=1.032 pd=4.14 ps=8.28 $ narrow pair: unity DC gain on the ring load
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=3.56 l=0.15 nf=2 ad=0.5162 as=1.032 pd=4.14 ps=8.28 $ matches xm1
cw_tail tail vss 3f $ wire

* symmetric loads
xmdp outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum diode: only clamps overdrive beyond the swing
xmbp outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ triode load: 8x the replica device, full current drops to rep
xmdn outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xmdp
xmbn outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ matches xmbp

* node capacitance of the driving node
xmcp vss inp vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=5 nf=1 ad=0.638 as=0.638 pd=5.0 ps=5.0 $ gate capacitor on the input, trimmed for 83 ps: y0 at the line's end then carries none
xmcn vss inn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=5 nf=1 ad=0.638 as=0.638 pd=5.0 ps=5.0 $ matches xmcp
cw_outp outp vss 5f $ wire
cw_outn outn vss 5f $ wire
.ends ffe_delay
