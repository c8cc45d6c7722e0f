* Ring stage
.subckt ring_stage inp inn outp outn vbn vbp vdd vss

* tail and pair
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5 $ 24 fingers: 0.15 V of overdrive keeps the replica sinks saturated at sc
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ gain of about 2 against the triode load
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ matches xm1
cw_tail tail vss 3f $ wire

* symmetric loads
xmdp outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum diode: only clamps overdrive beyond the swing
xmbp outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ triode load: 8x the replica device, full current drops to rep
xmdn outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xmdp
xmbn outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ matches xmbp

* node capacitance
xmcp vss outp vss vss sky130_fd_pr__nfet_01v8 w=11 l=5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ gate capacitor in inversion: sets 500 MHz mid band at tt, tracks tox not MIM
xmcn vss outn vss vss sky130_fd_pr__nfet_01v8 w=11 l=5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ matches xmcp
cw_outp outp vss 5f $ wire
cw_outn outn vss 5f $ wire
.ends ring_stage
