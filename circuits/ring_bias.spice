* Ring bias
.subckt ring_bias iref b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 vbn vbp iffe ibuf iload vdd vss

* reference diode
xrn0 iref g0 vss sky130_fd_pr__res_high_po w=1 l=16 $ 5.6 kOhm: 0.28 V above g0 sets the nfet cascode gates, so the bottoms sit 0.1 V into saturation
xmn0c g0 iref s0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=44 mult=44 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit: l=1 for gain, as the bottoms sit only 0.1 V into saturation
xmn0 s0 g0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=44 mult=44 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 44 units: 1.14 uA each from the 50 uA reference
cw_g0 g0 vss 3f $ wire
cw_s0 s0 vss 2f $ wire

* pfet cascode gate
xmnq vcp g0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.3 uA
xmpq vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow and long: 0.3 V more gate drive than a cascode unit
cw_vcp vcp vss 5f $ wire

* fixed pfet reference
xmn1c gp1 iref s1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=44 mult=44 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit
xmn1 s1 g0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=44 mult=44 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ x1: 50 uA
xmp1 d1 gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 24 units: 2.1 uA each, low density for headroom at sc
xmp1c gp1 vcp d1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
cw_gp1 gp1 vss 3f $ wire
cw_s1 s1 vss 2f $ wire
cw_d1 d1 vss 2f $ wire

* buffer current
xmpb d2 gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x1: 50 uA
xmpbc ibuf vcp d2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
cw_d2 d2 vss 2f $ wire

* fine reference
xmpf d3 gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit: 2.1 uA
xmpfc vcf vcp d3 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
xrn2 vcf g1 vss sky130_fd_pr__res_high_po w=0.35 l=95 $ 95 kOhm at 2.1 uA: the fine family's own cascode gate, since its units run 40 times below the reference's density
xmn2c g1 vcf t1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=40 mult=40 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine cascode unit
xmn2 t1 g1 u1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=40 mult=40 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 40 units at band 15: a 52 nA LSB, so the 255 steps span 24% of the current at fine 0, the top band step plus 1% at ss
xms2 u1 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=40 mult=40 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on: matches the code switches
cw_d3 d3 vss 2f $ wire
cw_vcf vcf vss 3f $ wire
cw_g1 g1 vss 3f $ wire
cw_t1 t1 vss 2f $ wire
cw_u1 u1 vss 2f $ wire

* fine diode units that follow the band bank
* Each band bit that leaves its bank capacitors on the ring's nodes also puts units into the fine
* diode, in the bank's own weights, so the fine LSB goes as 1 / (1 + unit x bank) like the band
* step, and every band's fine range spans its step to the next band plus the same overlap.
xbi0p b0n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static code
xbi0n b0n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xbi1p b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbi1n b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi2p b2n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbi2n b2n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbi3p b3n b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbi3n b3n b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd0c g1 vcf td0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine cascode unit
xmd0 td0 g1 ud0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit for the bank's 1: 40 x 0.034 x 1 rounded
xmsd0 ud0 b0n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
xmd1c g1 vcf td1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine cascode unit
xmd1 td1 g1 ud1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 units for the bank's 2
xmsd1 ud1 b1n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
xmd2c g1 vcf td2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine cascode unit
xmd2 td2 g1 ud2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 6 units for the bank's 4
xmsd2 ud2 b2n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
xmd3c g1 vcf td3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=11 mult=11 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine cascode unit
xmd3 td3 g1 ud3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=11 mult=11 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 11 units for the bank's 8
xmsd3 ud3 b3n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=11 mult=11 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
cw_b0n b0n vss 1f $ wire
cw_b1n b1n vss 1f $ wire
cw_b2n b2n vss 1f $ wire
cw_b3n b3n vss 1f $ wire
cw_td0 td0 vss 1f $ wire
cw_ud0 ud0 vss 1f $ wire
cw_td1 td1 vss 1f $ wire
cw_ud1 ud1 vss 1f $ wire
cw_td2 td2 vss 1f $ wire
cw_ud2 ud2 vss 1f $ wire
cw_td3 td3 vss 1f $ wire
cw_ud3 ud3 vss 1f $ wire

* base current into the sum diode
xmnbc gp0 iref sb vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=49 mult=49 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit
xmnb sb g0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=49 mult=49 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ x49/44: the current at fine 0, 445 uA in a tail, so fine 255 stays within the loads' 0.55 mA
cw_sb sb vss 2f $ wire

* fine DAC into the sum diode
xmf0c gp0 vcf tf0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine cascode unit
xmf0 tf0 g1 sf0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 fine unit: binary weight
xmsf0 sf0 f0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
cw_tf0 tf0 vss 1f $ wire
cw_sf0 sf0 vss 1f $ wire
xmf1c gp0 vcf tf1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine cascode unit
xmf1 tf1 g1 sf1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 fine units: binary weight
xmsf1 sf1 f1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
cw_tf1 tf1 vss 1f $ wire
cw_sf1 sf1 vss 1f $ wire
xmf2c gp0 vcf tf2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine cascode unit
xmf2 tf2 g1 sf2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 fine units: binary weight
xmsf2 sf2 f2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
cw_tf2 tf2 vss 1f $ wire
cw_sf2 sf2 vss 1f $ wire
xmf3c gp0 vcf tf3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine cascode unit
xmf3 tf3 g1 sf3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 fine units: binary weight
xmsf3 sf3 f3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
cw_tf3 tf3 vss 1f $ wire
cw_sf3 sf3 vss 1f $ wire
xmf4c gp0 vcf tf4 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine cascode unit
xmf4 tf4 g1 sf4 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 fine units: binary weight
xmsf4 sf4 f4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
cw_tf4 tf4 vss 1f $ wire
cw_sf4 sf4 vss 1f $ wire
xmf5c gp0 vcf tf5 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine cascode unit
xmf5 tf5 g1 sf5 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 32 fine units: binary weight
xmsf5 sf5 f5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
cw_tf5 tf5 vss 1f $ wire
cw_sf5 sf5 vss 1f $ wire
xmf6c gp0 vcf tf6 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine cascode unit
xmf6 tf6 g1 sf6 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 64 fine units: binary weight
xmsf6 sf6 f6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
cw_tf6 tf6 vss 1f $ wire
cw_sf6 sf6 vss 1f $ wire
xmf7c gp0 vcf tf7 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine cascode unit
xmf7 tf7 g1 sf7 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 128 fine units: binary weight
xmsf7 sf7 f7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit: equal source drop
cw_tf7 tf7 vss 1f $ wire
cw_sf7 sf7 vss 1f $ wire

* sum diode
xmp0 d0 gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 24 units: 2.6 uA each at mid code
xmp0c gp0 vcp d0 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
cw_gp0 gp0 vss 5f $ wire
cw_d0 d0 vss 2f $ wire

* ring tail gate
xmpa da gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x1: tail / 8
xmpac vbn vcp da vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
xmr vbn grep rt vss sky130_fd_pr__nfet_01v8 w=1.34 l=0.15 nf=1 ad=0.3886 as=0.3886 pd=3.26 ps=3.26 $ a ring pair device at tail / 8 with its gate at the ring's common mode: holds the tail copy's drain at the ring's tail node, so vddr moves both alike
xmt rt vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ an eighth of a ring tail
cw_da da vss 2f $ wire
cw_rt rt vss 2f $ wire
cw_vbn vbn vss 20f $ wire

* FFE current, tail / 12
xmpi di gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x16/24: tail / 12
xmpic iffe vcp di vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
cw_di di vss 2f $ wire

* load current from the gain loop
xmnlc iload iload sl vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 m=15 mult=15 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ wide cascode on the diode's own gate: the copy stays saturated down to vbp = 0.12 V
xmnl sl iload vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=15 mult=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 15 units: the vdda generator's diode count
xmnoc vbp iload so vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 m=7 mult=7 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ cascode unit
xmno so iload vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=7 mult=7 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x7/15: the level diode's density equals the vdda generator's
cw_sl sl vss 2f $ wire
cw_so so vss 2f $ wire
cw_iload iload vss 5f $ wire

* vddr gate generator
xgd vbp vbp grep grep sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 m=7 mult=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ level diode, one unit a ring segment, own well on grep
xgr vdd grep vss sky130_fd_pr__res_high_po w=0.35 l=15.5 m=7 mult=7 $ a ring load's resistor
xgt grep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 m=7 mult=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a ring load's trim: grep sits at the ring's own drop
xgp grep grep gtail vss sky130_fd_pr__nfet_01v8 w=3.56 l=0.15 nf=2 ad=0.5162 as=1.032 pd=4.14 ps=8.28 $ a ring pair half with its gate at the ring's common mode
xgn gtail vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ half a ring tail: exact half-stage current
cw_grep grep vss 3f $ wire
cw_gtail gtail vss 2f $ wire
cw_vbp vbp vss 20f $ wire
.ends ring_bias
