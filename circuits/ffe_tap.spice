* FFE tap
.subckt ffe_tap inp inn outp outn vbn c0 c1 c2 c3 c4 b0 b1 b2 b3 vdd vss

* code complements
xpi0 cb0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet: static code
xni0 cb0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpi1 cb1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni1 cb1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi2 cb2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni2 cb2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi3 cb3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni3 cb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi4 cb4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni4 cb4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail segments
xt0 t0 vbn vss vss sky130_fd_pr__nfet_01v8 w=3.097 l=0.5 nf=1 ad=0.8981 as=0.8981 pd=6.774 ps=6.774 $ one unit: the cell tail (96/0.5) split in 31
xt1 t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=6.194 l=0.5 nf=2 ad=0.8981 as=1.796 pd=6.774 ps=13.55 $ 2 units
xt2 t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=12.39 l=0.5 nf=4 ad=1.796 as=2.694 pd=13.55 ps=20.32 $ 4 units
xt3 t3 vbn vss vss sky130_fd_pr__nfet_01v8 w=24.77 l=0.5 nf=8 ad=3.592 as=4.49 pd=27.09 ps=33.87 $ 8 units
xt4 t4 vbn vss vss sky130_fd_pr__nfet_01v8 w=49.55 l=0.5 nf=16 ad=7.185 as=8.083 pd=54.19 ps=60.96 $ 16 units

* steering switches
xss0 s0 c0 t0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a unit: 20 mV drop at full code
xsd0 sd cb0 t0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the signal switch
xss1 s1 c1 t1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xsd1 sd cb1 t1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xss2 s2 c2 t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xsd2 sd cb2 t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xss3 s3 c3 t3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xsd3 sd cb3 t3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xss4 s4 c4 t4 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xsd4 sd cb4 t4 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22

* signal pairs, one a segment at one current density
xm10 outn inp s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, lengthened to one unit's gm: a short pair this wide compressed 2 to 4 dB at 0.3 V
xm20 outp inn s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xm10
xm11 outn inp s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, lengthened to two units' gm
xm21 outp inn s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xm11
xm12 outn inp s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, near the 0.39 um of four units
xm22 outp inn s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xm12
xm13 outn inp s3 vss sky130_fd_pr__nfet_01v8 w=0.7742 l=0.15 nf=1 ad=0.2245 as=0.2245 pd=2.128 ps=2.128 $ 8 units
xm23 outp inn s3 vss sky130_fd_pr__nfet_01v8 w=0.7742 l=0.15 nf=1 ad=0.2245 as=0.2245 pd=2.128 ps=2.128 $ matches xm13
xm14 outn inp s4 vss sky130_fd_pr__nfet_01v8 w=1.548 l=0.15 nf=2 ad=0.2245 as=0.449 pd=2.128 ps=4.257 $ 16 units: main gain near 1.2 at code 24 on y0's load at tt
xm24 outp inn s4 vss sky130_fd_pr__nfet_01v8 w=1.548 l=0.15 nf=2 ad=0.2245 as=0.449 pd=2.128 ps=4.257 $ matches xm14

* dummy pair, each half to both outputs
xa1 outp inp sd vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ signal pairs' current density: each half carries a quarter of the tail
xa2 outn inp sd vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xa1
xb1 outp inn sd vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xa1
xb2 outn inn sd vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xa1

* band bit buffers
xp0a b0n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static code
xn0a b0n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp0b k0 b0n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the cell's buffer
xn0b k0 b0n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the cell's buffer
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

* band bank share on the driving node, as the cell's: x3 has no cell input to carry it
xc0p k0 inp k0 vss sky130_fd_pr__nfet_01v8 w=0.47 l=1 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ the cell's bit 0
xc0n k0 inn k0 vss sky130_fd_pr__nfet_01v8 w=0.47 l=1 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ matches xc0p
xc1p k1 inp k1 vss sky130_fd_pr__nfet_01v8 w=0.94 l=1 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 $ the cell's bit 1
xc1n k1 inn k1 vss sky130_fd_pr__nfet_01v8 w=0.94 l=1 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 $ matches xc1p
xc2p k2 inp k2 vss sky130_fd_pr__nfet_01v8 w=1.879 l=1 nf=1 ad=0.5449 as=0.5449 pd=4.338 ps=4.338 $ the cell's bit 2
xc2n k2 inn k2 vss sky130_fd_pr__nfet_01v8 w=1.879 l=1 nf=1 ad=0.5449 as=0.5449 pd=4.338 ps=4.338 $ matches xc2p
xc3p k3 inp k3 vss sky130_fd_pr__nfet_01v8 w=3.758 l=1 nf=2 ad=0.5449 as=1.0898 pd=4.338 ps=8.676 $ the cell's bit 3
xc3n k3 inn k3 vss sky130_fd_pr__nfet_01v8 w=3.758 l=1 nf=2 ad=0.5449 as=1.0898 pd=4.338 ps=8.676 $ matches xc3p

* fixed node capacitance of the driving node
xcfp vss inp vss vss sky130_fd_pr__nfet_01v8 w=1.572 l=4 nf=1 ad=0.4559 as=0.4559 pd=3.724 ps=3.724 $ the cell's fixed capacitor
xcfn vss inn vss vss sky130_fd_pr__nfet_01v8 w=1.572 l=4 nf=1 ad=0.4559 as=0.4559 pd=3.724 ps=3.724 $ matches xcfp

cw_cb0 cb0 vss 1f $ wire
cw_cb1 cb1 vss 1f $ wire
cw_cb2 cb2 vss 1f $ wire
cw_cb3 cb3 vss 1f $ wire
cw_cb4 cb4 vss 1f $ wire
cw_t0 t0 vss 1f $ wire
cw_t1 t1 vss 1f $ wire
cw_t2 t2 vss 1f $ wire
cw_t3 t3 vss 1f $ wire
cw_t4 t4 vss 1f $ wire
cw_s0 s0 vss 1f $ wire
cw_s1 s1 vss 1f $ wire
cw_s2 s2 vss 1f $ wire
cw_s3 s3 vss 1f $ wire
cw_s4 s4 vss 1f $ wire
cw_sd sd vss 3f $ wire
cw_b0n b0n vss 1f $ wire
cw_b1n b1n vss 1f $ wire
cw_b2n b2n vss 1f $ wire
cw_b3n b3n vss 1f $ wire
cw_k0 k0 vss 2f $ wire
cw_k1 k1 vss 2f $ wire
cw_k2 k2 vss 2f $ wire
cw_k3 k3 vss 2f $ wire
.ends ffe_tap
