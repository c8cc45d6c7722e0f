* FFE delay cell
.subckt ffe_delay inp inn outp outn vbn vbp b0 b1 b2 b3 vdd vss

* tail and pair
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5 $ 24 fingers: 0.15 V of overdrive keeps the tails saturated at sc
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=3.56 l=0.15 nf=2 ad=0.5162 as=1.032 pd=4.14 ps=8.28 $ narrow pair: -1 dB above 0.66 Vppd at every corner
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=3.56 l=0.15 nf=2 ad=0.5162 as=1.032 pd=4.14 ps=8.28 $ matches xm1
cw_tail tail vss 3f $ wire

* loads, 15 segments a side
xrp vdd outp vss sky130_fd_pr__res_high_po w=0.35 l=15.5 m=15 mult=15 $ 15 segments: 64 to 78% of the load's conductance over the corners, the rest on the trim
xtp outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 m=15 mult=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ segment trim: the loop holds the gain at 1.02 through its gate-to-drain voltage
xrn vdd outn vss sky130_fd_pr__res_high_po w=0.35 l=15.5 m=15 mult=15 $ matches xrp
xtn outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 m=15 mult=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xtp

* band bit buffers
xp0a b0n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static code
xn0a b0n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp0b k0 b0n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the ring's: half its bank
xn0b k0 b0n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the ring's
xp1a b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1a b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1b k1 b1n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1b k1 b1n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2a b2n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2a b2n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2b k2 b2n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2b k2 b2n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp3a b3n b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3a b3n b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3b k3 b3n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3b k3 b3n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_b0n b0n vss 1f $ wire
cw_b1n b1n vss 1f $ wire
cw_b2n b2n vss 1f $ wire
cw_b3n b3n vss 1f $ wire
cw_k0 k0 vss 2f $ wire
cw_k1 k1 vss 2f $ wire
cw_k2 k2 vss 2f $ wire
cw_k3 k3 vss 2f $ wire

* band bank share on the driving node
xc0p k0 inp k0 vss sky130_fd_pr__nfet_01v8 w=0.47 l=1 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ 0.474 of the ring's bit 0: the cell's share of the ring's node capacitance holds the spacing at one UI in every band
xc0n k0 inn k0 vss sky130_fd_pr__nfet_01v8 w=0.47 l=1 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ matches xc0p
xc1p k1 inp k1 vss sky130_fd_pr__nfet_01v8 w=0.94 l=1 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 $ 0.474 of the ring's bit 1
xc1n k1 inn k1 vss sky130_fd_pr__nfet_01v8 w=0.94 l=1 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 $ matches xc1p
xc2p k2 inp k2 vss sky130_fd_pr__nfet_01v8 w=1.879 l=1 nf=1 ad=0.5449 as=0.5449 pd=4.338 ps=4.338 $ 0.474 of the ring's bit 2
xc2n k2 inn k2 vss sky130_fd_pr__nfet_01v8 w=1.879 l=1 nf=1 ad=0.5449 as=0.5449 pd=4.338 ps=4.338 $ matches xc2p
xc3p k3 inp k3 vss sky130_fd_pr__nfet_01v8 w=3.758 l=1 nf=2 ad=0.5449 as=1.0898 pd=4.338 ps=8.676 $ 0.474 of the ring's bit 3
xc3n k3 inn k3 vss sky130_fd_pr__nfet_01v8 w=3.758 l=1 nf=2 ad=0.5449 as=1.0898 pd=4.338 ps=8.676 $ matches xc3p

* fixed node capacitance of the driving node
xcfp vss inp vss vss sky130_fd_pr__nfet_01v8 w=1.572 l=4 nf=1 ad=0.4559 as=0.4559 pd=3.724 ps=3.724 $ trimmed for a spacing of one ring UI at the 500 MHz codes: 0.474 of the ring's fixed part, less the cell's larger load parasitics
xcfn vss inn vss vss sky130_fd_pr__nfet_01v8 w=1.572 l=4 nf=1 ad=0.4559 as=0.4559 pd=3.724 ps=3.724 $ matches xcfp
cw_outp outp vss 5f $ wire
cw_outn outn vss 5f $ wire
.ends ffe_delay
