* Clock divider
.subckt divider clk clk250 clk125 vdd vss

* toggle flop on clk
xpc1 ckb1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock inverter: one gate delay of skew between the gate phases
xnc1 ckb1 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock inverter: one gate delay of skew between the gate phases
xntm1 d1 ckb1 m1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input gate: opens while the clock is low, 1.5x pfet for even edges
xptm1 d1 clk m1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input gate: opens while the clock is low, 1.5x pfet for even edges
xpm1 mb1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ master inverter: 2x pfet for a mid-supply trip point
xnm1 mb1 m1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master inverter: 2x pfet for a mid-supply trip point
xpkm1 mk1 mb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ weak keeper: holds the master while the clock is high
xnkm1 mk1 mb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper: holds the master while the clock is high
xntkm1 mk1 clk m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper gate: closes while the clock is high
xptkm1 mk1 ckb1 m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ keeper gate: closes while the clock is high
xnts1 mb1 clk s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave gate: opens on the rising edge, wide enough to drive the output inverter
xpts1 mb1 ckb1 s1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ slave gate: opens on the rising edge, wide enough to drive the output inverter
xps1 sb1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slave inverter: light load on the slave node
xns1 sb1 s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave inverter: light load on the slave node
xpks1 d1 sb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeper and next-state inverter: drives the master gate
xnks1 d1 sb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper and next-state inverter: drives the master gate
xntks1 d1 ckb1 s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper gate: closes while the clock is low
xptks1 d1 clk s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ keeper gate: closes while the clock is low
xpq1 clk250 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um nfet: drives 30 fF straight from the slave, one gate after the edge
xnq1 clk250 s1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um nfet: drives 30 fF straight from the slave, one gate after the edge
cw_ckb1 ckb1 vss 3f $ wire
cw_d1 d1 vss 2f $ wire
cw_m1 m1 vss 1f $ wire
cw_mb1 mb1 vss 2f $ wire
cw_mk1 mk1 vss 1f $ wire
cw_s1 s1 vss 1f $ wire
cw_sb1 sb1 vss 2f $ wire

* toggle flop on clk250
xpc2 ckb2 clk250 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock inverter: one gate delay of skew between the gate phases
xnc2 ckb2 clk250 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock inverter: one gate delay of skew between the gate phases
xntm2 d2 ckb2 m2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input gate: opens while the clock is low, 1.5x pfet for even edges
xptm2 d2 clk250 m2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input gate: opens while the clock is low, 1.5x pfet for even edges
xpm2 mb2 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ master inverter: 2x pfet for a mid-supply trip point
xnm2 mb2 m2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master inverter: 2x pfet for a mid-supply trip point
xpkm2 mk2 mb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ weak keeper: holds the master while the clock is high
xnkm2 mk2 mb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper: holds the master while the clock is high
xntkm2 mk2 clk250 m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper gate: closes while the clock is high
xptkm2 mk2 ckb2 m2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ keeper gate: closes while the clock is high
xnts2 mb2 clk250 s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave gate: opens on the rising edge, wide enough to drive the output inverter
xpts2 mb2 ckb2 s2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ slave gate: opens on the rising edge, wide enough to drive the output inverter
xps2 sb2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slave inverter: light load on the slave node
xns2 sb2 s2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave inverter: light load on the slave node
xpks2 d2 sb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeper and next-state inverter: drives the master gate
xnks2 d2 sb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper and next-state inverter: drives the master gate
xntks2 d2 ckb2 s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper gate: closes while the clock is low
xptks2 d2 clk250 s2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ keeper gate: closes while the clock is low
xpq2 clk125 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um nfet: drives 30 fF straight from the slave, one gate after the edge
xnq2 clk125 s2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um nfet: drives 30 fF straight from the slave, one gate after the edge
cw_ckb2 ckb2 vss 3f $ wire
cw_d2 d2 vss 2f $ wire
cw_m2 m2 vss 1f $ wire
cw_mb2 mb2 vss 2f $ wire
cw_mk2 mk2 vss 1f $ wire
cw_s2 s2 vss 1f $ wire
cw_sb2 sb2 vss 2f $ wire
.ends divider
