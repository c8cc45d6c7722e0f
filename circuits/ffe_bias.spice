* FFE bias
.subckt ffe_bias iffe vbn vbp iload ffs grep vdd vss

* tail reference
xrc iffe vbn vss sky130_fd_pr__res_high_po w=1.41 l=2 $ keeps the iffe wire off vbn
xmnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ a twelfth of a cell tail: iffe is the ring tail / 12
cw_vbn vbn vss 20f $ wire
cw_iffe iffe vss 10f $ wire

* cascode biases
xfs fb vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ iffe
xrf pb fb vss sky130_fd_pr__res_high_po w=1.41 l=24 $ pfet cascode gate 0.25 V below pb: keeps xfs saturated at sc
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=4 nf=16 ad=18.56 as=19.72 pd=132.6 ps=140.9 $ wide: folding sources saturated at 0.25 V drop
cw_fb fb vss 3f $ wire
cw_pb pb vss 5f $ wire

* replica input step
xsr vdd rin vss sky130_fd_pr__res_high_po w=0.35 l=15.5 $ one load segment: the step follows the load's own drop over the corners
xsp rin vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the segment's trim
xss rin vbn vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 nf=2 ad=0.928 as=1.856 pd=7.14 ps=14.28 $ two segments' current: a step of twice the cell's drop
cw_rin rin vss 3f $ wire

* replica cell, two cells wide, input on vdd and rin
xrt rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.5 nf=48 ad=27.84 as=29 pd=206 ps=214.5 $ two cell tails
xr1 ron vdd rtail vss sky130_fd_pr__nfet_01v8 w=7.12 l=0.15 nf=4 ad=1.032 as=1.55 pd=8.28 ps=12.42 $ two cell pairs: the replica's offset still sets most of the loop's error
xr2 rop rin rtail vss sky130_fd_pr__nfet_01v8 w=7.12 l=0.15 nf=4 ad=1.032 as=1.55 pd=8.28 ps=12.42 $ matches xr1
xrlp vdd rop vss sky130_fd_pr__res_high_po w=0.35 l=15.5 m=30 mult=30 $ two cell loads
xrln vdd ron vss sky130_fd_pr__res_high_po w=0.35 l=15.5 m=30 mult=30 $ two cell loads
xrtp rop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 m=30 mult=30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two cell trims
xrtn ron vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 m=30 mult=30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two cell trims
cw_rtail rtail vss 5f $ wire
cw_rop rop vss 8f $ wire
cw_ron ron vss 8f $ wire

* gain bridge
xba rop sx vss sky130_fd_pr__res_high_po w=1.41 l=150 $ wide: 0.2% matching; short enough to keep the pole at sx above 5 MHz
xbb rin sx vss sky130_fd_pr__res_high_po w=1.41 l=165.5 $ ratio to xba sets the replica's gain at the step: the cell at 1.01, the 30-sample mean at 1.00
xbc ron sy vss sky130_fd_pr__res_high_po w=1.41 l=150 $ matches xba
xbd vdd sy vss sky130_fd_pr__res_high_po w=1.41 l=165.5 $ matches xbb
cw_sx sx vss 10f $ wire
cw_sy sy vss 10f $ wire

* error amplifier, folded for the bridge's common mode near vdd
xat atail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ iffe
xa1 fl sx atail vss sky130_fd_pr__nfet_01v8 w=60 l=3 nf=6 ad=8.7 as=10.15 pd=62.9 ps=73.4 $ large pair: 0.4 mV offset
xa2 fr sy atail vss sky130_fd_pr__nfet_01v8 w=60 l=3 nf=6 ad=8.7 as=10.15 pd=62.9 ps=73.4 $ matches xa1
xf1 fl pb vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=4 nf=12 ad=13.92 as=15.08 pd=99.48 ps=107.7 $ 3/4 of iffe, half of it folds through: long, so its mismatch adds 0.15 mV
xf2 fr pb vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=4 nf=12 ad=13.92 as=15.08 pd=99.48 ps=107.7 $ matches xf1
xc1 md fb fl vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ folding cascode
xc2 out fb fr vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ matches xc1
xm1 md md vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long mirror: adds 0.1 mV
xm2 out md vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xm1
xcc out vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ dominant pole: 1 MHz unity gain, 60 degrees above the bridge and vbp poles
cw_atail atail vss 5f $ wire
cw_fl fl vss 5f $ wire
cw_fr fr vss 5f $ wire
cw_md md vss 3f $ wire
cw_out out vss 3f $ wire

* loop current
xo pl out vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ 1 to 60 uA
xpd vcl pl vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=10.44 pd=66.32 ps=74.61 $ wide: its cascodes on fb keep 0.2 V at 60 uA
xpdc pl fb vcl vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=10.44 pd=66.32 ps=74.61 $ cascoded diode: equal drops in the copies
cw_vcl vcl vss 3f $ wire
cw_pl pl vss 5f $ wire

* copy into the vdda generator
xpg pg pl vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=10.44 pd=66.32 ps=74.61 $ x1 copy
xpgc il fb pg vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=10.44 pd=66.32 ps=74.61 $ cascode
cw_pg pg vss 2f $ wire

* copy into iload
xpo pm pl vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=10.44 pd=66.32 ps=74.61 $ x1 copy
xpc iload fb pm vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=10.44 pd=66.32 ps=74.61 $ cascode: sourced into ring_bias
cw_pm pm vss 2f $ wire
cw_iload iload vss 10f $ wire

* vdda gate generator
xgilc il il sil vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 m=15 mult=15 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ wide cascode on the diode's own gate, as iload's in ring_bias
xgil sil il vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=15 mult=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ loop current diode, one unit a segment
xgisc vd il sis vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 m=15 mult=15 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ cascode unit: the copy holds 1:1 with vd a volt above il
xgis sis il vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=15 mult=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 into the level device
xgs grep ffs vss sky130_fd_pr__res_high_po w=1.41 l=100 m=15 mult=15 $ feed-forward resistor, one unit a segment as in ring_bias: the fine DAC's twins sink through it
xgd vd vbp ffs ffs sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 m=15 mult=15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ level device, own well on its source: sets the trims' gate-to-drain voltage, as in ring_bias
xgf vdd vd vbp vss sky130_fd_pr__nfet_01v8 w=512 l=0.15 nf=64 ad=74.24 as=75.4 pd=529.3 ps=537.2 $ follower at ring_bias's density: drives the cells' trim gates from a low impedance
xgfs vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ iffe
xgr vdd grep vss sky130_fd_pr__res_high_po w=0.35 l=15.5 m=15 mult=15 $ a cell load's resistor
xgt grep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 m=15 mult=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a cell load's trim: grep sits at the cell's own drop
xgp grep grep gtail vss sky130_fd_pr__nfet_01v8 w=3.56 l=0.15 nf=2 ad=0.5162 as=1.032 pd=4.14 ps=8.28 $ a cell pair half with its gate at the line's common mode
xgn gtail vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ half a cell tail
cw_il il vss 2f $ wire
cw_sil sil vss 2f $ wire
cw_sis sis vss 2f $ wire
cw_grep grep vss 3f $ wire
cw_ffs ffs vss 2f $ wire
cw_gtail gtail vss 2f $ wire
cw_vbp vbp vss 30f $ wire
cw_vd vd vss 2f $ wire
.ends ffe_bias
