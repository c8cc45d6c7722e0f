* Ring bias
.subckt ring_bias iref b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 vbn vbp iffe ibuf vdd vss

* code inverters for the pfet stages
xmi1p b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small inverter: static code
xmi1n b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small inverter: static code
xmi3p b3n b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small inverter: static code
xmi3n b3n b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small inverter: static code
cw_b1n b1n vss 1f $ wire
cw_b3n b3n vss 1f $ wire

* reference diode
xmn0 iref iref s0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=44 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 44 units: 1.14 uA each from the 50 uA reference
xms0 s0 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=44 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on: matches the code switches
cw_s0 s0 vss 2f $ wire

* band bit 0, x30/29
xmn0f a1 iref s0f vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=29 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 33 uA into the band chain
xms0f s0f vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=29 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
xmn0e a1 iref s0e vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit in 29: 3.4% of current, 1.3 to 2.2% of frequency
xms0e s0e b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
xmp1 a1 a1 t1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=29 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 29 long units: ratio set by unit count
xmt1 t1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=29 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one switch per unit: equal source drop
cw_a1 a1 vss 2f $ wire
cw_s0f s0f vss 1f $ wire
cw_s0e s0e vss 1f $ wire
cw_t1 t1 vss 1f $ wire

* band bit 1, x46/43
xmp1f a2 a1 t1f vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=43 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ x43/29: 49 uA
xmt1f t1f vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=43 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one switch per unit: equal source drop
xmp1e a2 a1 t1e vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three units in 43: bit 0 squared
xmt1e t1e b1n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one switch per unit: equal source drop
xmn2 a2 a2 s2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=43 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 43 long units: ratio set by unit count
xms2 s2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=43 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
cw_a2 a2 vss 2f $ wire
cw_t1f t1f vss 1f $ wire
cw_t1e t1e vss 1f $ wire
cw_s2 s2 vss 1f $ wire

* band bit 2, x24/21
xmn2f a3 a2 s2f vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=21 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ x21/43: 24 uA
xms2f s2f vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=21 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
xmn2e a3 a2 s2e vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three units in 21: bit 0 to the fourth
xms2e s2e b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
xmp3 a3 a3 t3 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=21 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 21 long units: ratio set by unit count
xmt3 t3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=21 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one switch per unit: equal source drop
cw_a3 a3 vss 2f $ wire
cw_s2f s2f vss 1f $ wire
cw_s2e s2e vss 1f $ wire
cw_t3 t3 vss 1f $ wire

* band bit 3, x55/42
xmp3f a4 a3 t3f vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=42 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ x42/21: 48 uA
xmt3f t3f vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=42 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one switch per unit: equal source drop
xmp3e a4 a3 t3e vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=13 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ thirteen units in 42: bit 0 to the eighth
xmt3e t3e b3n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=13 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one switch per unit: equal source drop
xmn4 a4 a4 s4 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=42 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band current, 48 to 81 uA
xms4 s4 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=42 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
cw_a4 a4 vss 2f $ wire
cw_t3f t3f vss 1f $ wire
cw_t3e t3e vss 1f $ wire
cw_s4 s4 vss 1f $ wire

* band current into the sum diode
xmn4c sum a4 s4c vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=46 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ x46/42: 52 to 87 uA, an eighth of the tail
xms4c s4c vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=46 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
cw_s4c s4c vss 1f $ wire

* fine reference
xmn4r fr1 a4 s4r vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band current / 42
xms4r s4r vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
xmpr fr1 fr1 tr vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ band current / 672 per unit
xmtr tr vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one switch per unit: equal source drop
xmpr2 fr2 fr1 tr2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 long units: ratio set by unit count
xmtr2 tr2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one switch per unit: equal source drop
xmnf fr2 fr2 sf vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=26 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LSB is 1/3827 of the sum: wide enough that adjacent bands overlap by 1.3%
xmsf sf vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=26 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
cw_fr1 fr1 vss 2f $ wire
cw_fr2 fr2 vss 2f $ wire
cw_s4r s4r vss 1f $ wire
cw_tr tr vss 1f $ wire
cw_tr2 tr2 vss 1f $ wire
cw_sf sf vss 1f $ wire

* fine DAC into the sum diode
xmf0 sum fr2 sf0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 fine units: binary weight
xmsf0 sf0 f0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
cw_sf0 sf0 vss 1f $ wire
xmf1 sum fr2 sf1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 fine units: binary weight
xmsf1 sf1 f1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
cw_sf1 sf1 vss 1f $ wire
xmf2 sum fr2 sf2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 fine units: binary weight
xmsf2 sf2 f2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
cw_sf2 sf2 vss 1f $ wire
xmf3 sum fr2 sf3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 fine units: binary weight
xmsf3 sf3 f3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
cw_sf3 sf3 vss 1f $ wire
xmf4 sum fr2 sf4 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 fine units: binary weight
xmsf4 sf4 f4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
cw_sf4 sf4 vss 1f $ wire
xmf5 sum fr2 sf5 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 32 fine units: binary weight
xmsf5 sf5 f5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
cw_sf5 sf5 vss 1f $ wire
xmf6 sum fr2 sf6 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 64 fine units: binary weight
xmsf6 sf6 f6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
cw_sf6 sf6 vss 1f $ wire
xmf7 sum fr2 sf7 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=128 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 128 fine units: binary weight
xmsf7 sf7 f7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=128 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
cw_sf7 sf7 vss 1f $ wire

* sum diode and its copy into vbn
xmps sum sum ts vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sum diode, 16 units
xmts ts vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one switch per unit: equal source drop
xmpsc vbn sum tsc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ x1: tail / 8
xmtsc tsc vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one switch per unit: equal source drop
xmnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ an eighth of a tail: ring tail is 8x the sum
cw_sum sum vss 3f $ wire
cw_ts ts vss 1f $ wire
cw_tsc tsc vss 1f $ wire
cw_vbn vbn vss 20f $ wire

* load replica
xmnr vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ an eighth of a tail
xmprd rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode copy
xmprb rep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ an eighth of the load at an eighth of the tail: full swing ends at rep
xmpf vbp vbp rep rep sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stacked diode: holds the copy in triode like the load, own well
cw_rep rep vss 3f $ wire
cw_vbp vbp vss 20f $ wire

* FFE current, tail / 12
xmnq q6 vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ an eighth of a tail
xmp6 q6 q6 t6 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 12 long units: ratio set by unit count
xmt6 t6 vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one switch per unit: equal source drop
xmp6o iffe q6 t6o vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ x8/12: tail / 12, about 42 uA at 500 MHz and tt
xmt6o t6o vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one switch per unit: equal source drop
cw_q6 q6 vss 2f $ wire
cw_t6 t6 vss 1f $ wire
cw_t6o t6o vss 1f $ wire

* buffer current, copy of iref
xmn7 q7 iref s7 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=44 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 uA
xms7 s7 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=44 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
xmp7 q7 q7 t7 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 long units: ratio set by unit count
xmt7 t7 vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one switch per unit: equal source drop
xmp7o ibuf q7 t7o vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 uA
xmt7o t7o vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one switch per unit: equal source drop
cw_q7 q7 vss 2f $ wire
cw_s7 s7 vss 1f $ wire
cw_t7 t7 vss 1f $ wire
cw_t7o t7o vss 1f $ wire
.ends ring_bias
