* Ring stage
.subckt ring_stage inp inn outp outn vbn vbp b0 b1 b2 b3 vdd vss

* tail and pair
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5 $ a cell tail: the ring's four tails equal four cell tails
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=3.56 l=0.15 nf=2 ad=0.5162 as=1.032 pd=4.14 ps=8.28 $ the cell pair at the cell's density, so the gm ratio holds over corners
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=3.56 l=0.15 nf=2 ad=0.5162 as=1.032 pd=4.14 ps=8.28 $ matches xm1
cw_tail tail vss 3f $ wire

* loads, 7 segments a side
xrp vdd outp vss sky130_fd_pr__res_high_po w=0.35 l=15.5 m=7 mult=7 $ 7 of the cell's 15 segments: gain 2.0 against the cell's 1.02
xtp outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 m=7 mult=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ segment trim: at l=0.18 short-channel gain and mobility loss nearly cancel between the cell's drop and twice it
xrn vdd outn vss sky130_fd_pr__res_high_po w=0.35 l=15.5 m=7 mult=7 $ matches xrp
xtn outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 m=7 mult=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xtp

* band bit buffers
xp0a b0n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static code
xn0a b0n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp0b k0 b0n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the bank's channel node against the outputs' common-mode ripple
xn0b k0 b0n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the bank's channel node at vss
xp1a b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1a b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1b k1 b1n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1b k1 b1n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2a b2n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2a b2n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2b k2 b2n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2b k2 b2n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3a b3n b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3a b3n b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3b k3 b3n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3b k3 b3n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_b0n b0n vss 1f $ wire
cw_b1n b1n vss 1f $ wire
cw_b2n b2n vss 1f $ wire
cw_b3n b3n vss 1f $ wire
cw_k0 k0 vss 3f $ wire
cw_k1 k1 vss 3f $ wire
cw_k2 k2 vss 3f $ wire
cw_k3 k3 vss 3f $ wire

* band bank: a segment adds its capacitance with its bit low (channel inverted at vss) and drops to about a fifth with it high
xc0p k0 outp k0 vss sky130_fd_pr__nfet_01v8 w=0.991 l=1 nf=1 ad=0.2874 as=0.2874 pd=2.562 ps=2.562 $ 5.9 fF a unit: 2.3% of frequency at band 0 to 3.4% at the top
xc0n k0 outn k0 vss sky130_fd_pr__nfet_01v8 w=0.991 l=1 nf=1 ad=0.2874 as=0.2874 pd=2.562 ps=2.562 $ matches xc0p
xc1p k1 outp k1 vss sky130_fd_pr__nfet_01v8 w=1.982 l=1 nf=1 ad=0.5748 as=0.5748 pd=4.544 ps=4.544 $ binary: every band step is one unit, as the fine span follows the units left
xc1n k1 outn k1 vss sky130_fd_pr__nfet_01v8 w=1.982 l=1 nf=1 ad=0.5748 as=0.5748 pd=4.544 ps=4.544 $ matches xc1p
xc2p k2 outp k2 vss sky130_fd_pr__nfet_01v8 w=3.964 l=1 nf=1 ad=1.1496 as=1.1496 pd=8.508 ps=8.508 $ binary
xc2n k2 outn k2 vss sky130_fd_pr__nfet_01v8 w=3.964 l=1 nf=1 ad=1.1496 as=1.1496 pd=8.508 ps=8.508 $ matches xc2p
xc3p k3 outp k3 vss sky130_fd_pr__nfet_01v8 w=7.928 l=1 nf=2 ad=1.1496 as=2.2991 pd=8.508 ps=17.016 $ binary
xc3n k3 outn k3 vss sky130_fd_pr__nfet_01v8 w=7.928 l=1 nf=2 ad=1.1496 as=2.2991 pd=8.508 ps=17.016 $ matches xc3p

* fixed node capacitance
xcfp vss outp vss vss sky130_fd_pr__nfet_01v8 w=4.241 l=4 nf=2 ad=0.6149 as=1.2298 pd=4.821 ps=9.642 $ gate capacitor in inversion, tracks tox with the bank: band 15 reaches 530 MHz at ss, band 0 473 MHz at ff
xcfn vss outn vss vss sky130_fd_pr__nfet_01v8 w=4.241 l=4 nf=2 ad=0.6149 as=1.2298 pd=4.821 ps=9.642 $ matches xcfp
cw_outp outp vss 5f $ wire
cw_outn outn vss 5f $ wire
.ends ring_stage
