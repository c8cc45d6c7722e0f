* Clock supply filter
.subckt supply_filter vddc vddr vss

* damped decoupling on vddc
xrd vddc damp vss sky130_fd_pr__res_high_po w=5.73 l=1 m=64 $ 64 x 129 ohm: 2 ohm of loss damps the bond-wire resonance
xcd vss damp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=280 $ 280 x 0.79 pF: 220 pF holds vddc under 5 ohm
cw_damp damp vss 20f $ wire

* direct decoupling on vddc
xch vss vddc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=38 $ 30 pF: undamped charge for the clock edges

* ring supply filter
xrf vddc vddr vss sky130_fd_pr__res_high_po w=5.73 l=1 m=26 $ 26 x 129 ohm: 5 ohm, 15 mV drop at 3 mA keeps the ring near its vddc frequency
xcf vss vddr vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=190 $ 150 pF: pole near 210 MHz with xrf
.ends supply_filter
