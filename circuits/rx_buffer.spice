* Input buffer
.subckt rx_buffer inp inn outp outn ibias vdd vss

* bias mirror
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.35 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ one finger of the tails: 50 uA in
xtp sp ibias vss vss sky130_fd_pr__nfet_01v8 w=130.2 l=0.35 nf=31 ad=19.49 as=19.49 pd=143.7 ps=143.7 $ 31 fingers of the diode: 1.4 mA, the tail's V_DS being lower
xtn sn ibias vss vss sky130_fd_pr__nfet_01v8 w=130.2 l=0.35 nf=31 ad=19.49 as=19.49 pd=143.7 ps=143.7 $ matches xtp

* degenerated pair
xm1 outn inp sp vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ wide: 1/gm of 70 ohm against 240 ohm of degeneration a side
xm2 outp inn sn vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ matches xm1
xrs sp sn vss sky130_fd_pr__res_high_po w=2.85 l=3 $ 480 ohm: gain of 0.7 with the loads

* loads
xrlp vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=3 $ 240 ohm: 0.35 V drop puts x0 near the line common mode
xrln vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=3 $ matches xrlp

cw_sp sp vss 5f $ wire
cw_sn sn vss 5f $ wire
cw_outp outp vss 8f $ wire
cw_outn outn vss 8f $ wire
cw_ibias ibias vss 10f $ wire
.ends rx_buffer
