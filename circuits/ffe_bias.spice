* FFE bias
.subckt ffe_bias iin vbn vbp vdd vss

* tail reference
xmnb iin vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ a twelfth of a cell tail: iffe is the ring tail / 12
xrj iin vbn vss sky130_fd_pr__res_high_po w=1.41 l=2 $ joins iin to the diode gate: carries no DC current, keeps the iin wire off vbn
cw_vbn vbn vss 20f $ wire

* replica input step
xrtop vdd rip vss sky130_fd_pr__res_high_po w=0.69 l=5.82 $ puts the replica input at 0.94 vdd, near the cell output
xrdv rip rin vss sky130_fd_pr__res_high_po w=0.69 l=3.77 $ 60 to 67 mV step: well inside the linear range
xrbot rin vss vss sky130_fd_pr__res_high_po w=0.69 l=142.4 $ 25 uA string at 1.8 V
cw_rip rip vss 2f $ wire
cw_rin rin vss 2f $ wire

* half-size replica cell
xrt rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ half the cell tail
xr1 ron rip rtail vss sky130_fd_pr__nfet_01v8 w=1.78 l=0.15 nf=1 ad=0.5162 as=0.5162 pd=4.14 ps=4.14 $ one of the two cell pair fingers
xr2 rop rin rtail vss sky130_fd_pr__nfet_01v8 w=1.78 l=0.15 nf=1 ad=0.5162 as=0.5162 pd=4.14 ps=4.14 $ matches xr1
xrdp rop rop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the cell diode: minimum width, so not halved
xrbp rop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ half the cell load, its 2 um fingers widened to 2.5 um
xrdn ron ron vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xrdp
xrbn ron vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ matches xrbp
cw_rtail rtail vss 2f $ wire
cw_rop rop vss 3f $ wire
cw_ron ron vss 3f $ wire

* gain error sums
xrap rop sx vss sky130_fd_pr__res_high_po w=0.35 l=191.5 $ light load on the replica output: under 1% of its conductance
xrai rin sx vss sky130_fd_pr__res_high_po w=0.35 l=186.8 $ 2.5% below xrap: the replica settles at 1.02 and the cells at 1.015 to 1.024
xrbx sx vss vss sky130_fd_pr__res_high_po w=0.35 l=163 $ divides the sums down to about 1 V for the pair
xran ron sy vss sky130_fd_pr__res_high_po w=0.35 l=191.5 $ matches xrap
xraj rip sy vss sky130_fd_pr__res_high_po w=0.35 l=186.8 $ matches xrai
xrby sy vss vss sky130_fd_pr__res_high_po w=0.35 l=163 $ matches xrbx
cw_sx sx vss 2f $ wire
cw_sy sy vss 2f $ wire

* amplifier first stage
xat ta vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of iffe
xa1 al sx ta vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long pair: low offset
xa2 ar sy ta vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xa1
xml al al vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide mirror: its low drop keeps the pair saturated at sc
xmr ar al vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xml
xsu ar ron vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up: shuts the output stage off while the replica output sits a threshold below vdd
cw_ta ta vss 1f $ wire
cw_al al vss 2f $ wire
cw_ar ar vss 2f $ wire

* amplifier output stage
xo vbp ar vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice the mirror at twice its current: no systematic offset
xos vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of iffe
xcc ar vbp sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ Miller capacitor: 84 degrees of phase margin with 1 to 12 cells on vbp
cw_vbp vbp vss 20f $ wire
.ends ffe_bias
