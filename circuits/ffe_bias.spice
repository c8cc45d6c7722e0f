* FFE bias
.subckt ffe_bias iin vbn vbp vdd vss

* tail reference
xmnb iin vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ a twelfth of a cell tail: iffe is the ring tail / 12
cw_vbn vbn vss 20f $ wire
xrj iin vbn vss sky130_fd_pr__res_high_po w=1.41 l=2 $ joins iin to the diode gate: carries no DC current, keeps the iin wire off vbn

* load replica
xmnr vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ an eighth of a tail
xmprd rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode copy
xmprb rep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ an eighth of the load at an eighth of the tail
xmpf vbp vbp rep rep sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stacked diode: holds the copy in triode like the load, own well
cw_rep rep vss 3f $ wire
cw_vbp vbp vss 20f $ wire
.ends ffe_bias
