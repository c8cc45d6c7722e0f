* Ring bias
.subckt ring_bias iref b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 vbn vbp iffe ibuf iload iff iffn vdd vss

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

* fine code inverters for the steering pairs
xfi0p f0n f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static code
xfi0n f0n f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xfi1p f1n f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfi1n f1n f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfi2p f2n f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfi2n f2n f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfi3p f3n f3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfi3n f3n f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfi4p f4n f4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfi4n f4n f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfi5p f5n f5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfi5n f5n f5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfi6p f6n f6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfi6n f6n f6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfi7p f7n f7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfi7n f7n f7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_f0n f0n vss 1f $ wire
cw_f1n f1n vss 1f $ wire
cw_f2n f2n vss 1f $ wire
cw_f3n f3n vss 1f $ wire
cw_f4n f4n vss 1f $ wire
cw_f5n f5n vss 1f $ wire
cw_f6n f6n vss 1f $ wire
cw_f7n f7n vss 1f $ wire

* fine DAC, steered between the sum diode and the dump
* Every unit conducts at every code, so g1 and vcf carry one load; a code edge only moves the unit's current
* between two drains held at one voltage.
xmf0c cf0 vcf tf0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine cascode unit
xmf0 tf0 g1 sf0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 fine unit: binary weight
xmsf0 sf0 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on: the unit's source drop matches the fine diode's
xsf0a gp0 f0 cf0 vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 nf=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ steers into the sum diode; one switch a bit, in triode at gp0
xsf0b gd f0n cf0 vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 nf=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ matches xsf0a, into the dump
xdf0a gp0 f0n gp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half-size dummy on the complement: cancels the switch's gate charge on gp0
xdf0b gd f0 gd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_tf0 tf0 vss 1f $ wire
cw_sf0 sf0 vss 1f $ wire
cw_cf0 cf0 vss 1f $ wire
xmf1c cf1 vcf tf1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf1 tf1 g1 sf1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 fine units: binary weight
xmsf1 sf1 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf1a gp0 f1 cf1 vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 nf=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
xsf1b gd f1n cf1 vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 nf=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
xdf1a gp0 f1n gp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdf1b gd f1 gd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_tf1 tf1 vss 1f $ wire
cw_sf1 sf1 vss 1f $ wire
cw_cf1 cf1 vss 1f $ wire
xmf2c cf2 vcf tf2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf2 tf2 g1 sf2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 fine units: binary weight
xmsf2 sf2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf2a gp0 f2 cf2 vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 nf=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
xsf2b gd f2n cf2 vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 nf=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
xdf2a gp0 f2n gp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdf2b gd f2 gd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_tf2 tf2 vss 1f $ wire
cw_sf2 sf2 vss 1f $ wire
cw_cf2 cf2 vss 1f $ wire
xmf3c cf3 vcf tf3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf3 tf3 g1 sf3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 fine units: binary weight
xmsf3 sf3 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf3a gp0 f3 cf3 vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 nf=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
xsf3b gd f3n cf3 vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 nf=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
xdf3a gp0 f3n gp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdf3b gd f3 gd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_tf3 tf3 vss 1f $ wire
cw_sf3 sf3 vss 1f $ wire
cw_cf3 cf3 vss 1f $ wire
xmf4c cf4 vcf tf4 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf4 tf4 g1 sf4 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 fine units: binary weight
xmsf4 sf4 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf4a gp0 f4 cf4 vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 nf=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
xsf4b gd f4n cf4 vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 nf=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
xdf4a gp0 f4n gp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdf4b gd f4 gd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_tf4 tf4 vss 1f $ wire
cw_sf4 sf4 vss 1f $ wire
cw_cf4 cf4 vss 1f $ wire
xmf5c cf5 vcf tf5 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf5 tf5 g1 sf5 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 32 fine units: binary weight
xmsf5 sf5 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf5a gp0 f5 cf5 vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 nf=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
xsf5b gd f5n cf5 vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 nf=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
xdf5a gp0 f5n gp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdf5b gd f5 gd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_tf5 tf5 vss 1f $ wire
cw_sf5 sf5 vss 1f $ wire
cw_cf5 cf5 vss 1f $ wire
xmf6c cf6 vcf tf6 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf6 tf6 g1 sf6 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 64 fine units: binary weight
xmsf6 sf6 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf6a gp0 f6 cf6 vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 nf=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
xsf6b gd f6n cf6 vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 nf=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
xdf6a gp0 f6n gp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdf6b gd f6 gd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_tf6 tf6 vss 1f $ wire
cw_sf6 sf6 vss 1f $ wire
cw_cf6 cf6 vss 1f $ wire
xmf7c cf7 vcf tf7 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf7 tf7 g1 sf7 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 128 fine units: binary weight
xmsf7 sf7 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf7a gp0 f7 cf7 vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 nf=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
xsf7b gd f7n cf7 vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 nf=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
xdf7a gp0 f7n gp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdf7b gd f7 gd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_tf7 tf7 vss 1f $ wire
cw_sf7 sf7 vss 1f $ wire
cw_cf7 cf7 vss 1f $ wire

* dump, a copy of the sum diode with its own base current: at mid code both carry one current
xmnd2c gd iref sd vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=49 mult=49 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit
xmnd2 sd g0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=49 mult=49 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the sum diode's base current
xmpd dd gd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the sum diode's 24 units
xmpdc gd vcp dd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
cw_sd sd vss 2f $ wire
cw_dd dd vss 2f $ wire
cw_gd gd vss 5f $ wire


* load feed-forward DACs
* Each fine unit has a twin that sinks from the ring generator's level diode source (ffs, through xgs) when
* its bit is set and from grep when not, so grep carries one current at every code and the trim gate steps
* with the tail current through a resistor. The cells' twins do the same in ffe_bias through iff and iffn.
xmqr0c qr0 vcf tr0 vss sky130_fd_pr__nfet_01v8 w=1.24 l=1 nf=1 ad=0.3596 as=0.3596 pd=3.06 ps=3.06 $ cascode, as the fine units': every bit's twin holds the units' ratio
xmqr0 tr0 g1 vss vss sky130_fd_pr__nfet_01v8 w=1.24 l=1 nf=1 ad=0.3596 as=0.3596 pd=3.06 ps=3.06 $ a fine unit's twin, 1.24 units: the ring's trim gate steps with the tail as the loop would move it
xsqr0a ffs f0 qr0 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ saturated in both states, so the twin's drain holds still
xsqr0b grep f0n qr0 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ matches xsqr0a
xdqr0a ffs f0n ffs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, off at ffs's level: its two overlaps cancel the switch's drain overlap
xdqr0b grep f0 grep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_qr0 qr0 vss 1f $ wire
cw_tr0 tr0 vss 1f $ wire
xmqc0c qc0 vcf tc0 vss sky130_fd_pr__nfet_01v8 w=2.65 l=1 nf=1 ad=0.7685 as=0.7685 pd=5.88 ps=5.88
xmqc0 tc0 g1 vss vss sky130_fd_pr__nfet_01v8 w=2.65 l=1 nf=1 ad=0.7685 as=0.7685 pd=5.88 ps=5.88 $ 2.65 fine units, 15/7 of the ring's twin: the cells' trim gate steps at the density of the ring's
xsqc0a iff f0 qc0 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ as xsqr0a
xsqc0b iffn f0n qc0 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xdqc0a iff f0n iff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdqc0b iffn f0 iffn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_qc0 qc0 vss 1f $ wire
cw_tc0 tc0 vss 1f $ wire
xmqr1c qr1 vcf tr1 vss sky130_fd_pr__nfet_01v8 w=1.24 l=1 nf=1 m=2 mult=2 ad=0.3596 as=0.3596 pd=3.06 ps=3.06
xmqr1 tr1 g1 vss vss sky130_fd_pr__nfet_01v8 w=1.24 l=1 nf=1 m=2 mult=2 ad=0.3596 as=0.3596 pd=3.06 ps=3.06
xsqr1a ffs f1 qr1 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xsqr1b grep f1n qr1 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xdqr1a ffs f1n ffs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdqr1b grep f1 grep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_qr1 qr1 vss 1f $ wire
cw_tr1 tr1 vss 1f $ wire
xmqc1c qc1 vcf tc1 vss sky130_fd_pr__nfet_01v8 w=2.65 l=1 nf=1 m=2 mult=2 ad=0.7685 as=0.7685 pd=5.88 ps=5.88
xmqc1 tc1 g1 vss vss sky130_fd_pr__nfet_01v8 w=2.65 l=1 nf=1 m=2 mult=2 ad=0.7685 as=0.7685 pd=5.88 ps=5.88
xsqc1a iff f1 qc1 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xsqc1b iffn f1n qc1 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xdqc1a iff f1n iff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdqc1b iffn f1 iffn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_qc1 qc1 vss 1f $ wire
cw_tc1 tc1 vss 1f $ wire
xmqr2c qr2 vcf tr2 vss sky130_fd_pr__nfet_01v8 w=1.24 l=1 nf=1 m=4 mult=4 ad=0.3596 as=0.3596 pd=3.06 ps=3.06
xmqr2 tr2 g1 vss vss sky130_fd_pr__nfet_01v8 w=1.24 l=1 nf=1 m=4 mult=4 ad=0.3596 as=0.3596 pd=3.06 ps=3.06
xsqr2a ffs f2 qr2 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xsqr2b grep f2n qr2 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xdqr2a ffs f2n ffs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdqr2b grep f2 grep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_qr2 qr2 vss 1f $ wire
cw_tr2 tr2 vss 1f $ wire
xmqc2c qc2 vcf tc2 vss sky130_fd_pr__nfet_01v8 w=2.65 l=1 nf=1 m=4 mult=4 ad=0.7685 as=0.7685 pd=5.88 ps=5.88
xmqc2 tc2 g1 vss vss sky130_fd_pr__nfet_01v8 w=2.65 l=1 nf=1 m=4 mult=4 ad=0.7685 as=0.7685 pd=5.88 ps=5.88
xsqc2a iff f2 qc2 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xsqc2b iffn f2n qc2 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xdqc2a iff f2n iff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdqc2b iffn f2 iffn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_qc2 qc2 vss 1f $ wire
cw_tc2 tc2 vss 1f $ wire
xmqr3c qr3 vcf tr3 vss sky130_fd_pr__nfet_01v8 w=1.24 l=1 nf=1 m=8 mult=8 ad=0.3596 as=0.3596 pd=3.06 ps=3.06
xmqr3 tr3 g1 vss vss sky130_fd_pr__nfet_01v8 w=1.24 l=1 nf=1 m=8 mult=8 ad=0.3596 as=0.3596 pd=3.06 ps=3.06
xsqr3a ffs f3 qr3 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xsqr3b grep f3n qr3 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xdqr3a ffs f3n ffs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdqr3b grep f3 grep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_qr3 qr3 vss 1f $ wire
cw_tr3 tr3 vss 1f $ wire
xmqc3c qc3 vcf tc3 vss sky130_fd_pr__nfet_01v8 w=2.65 l=1 nf=1 m=8 mult=8 ad=0.7685 as=0.7685 pd=5.88 ps=5.88
xmqc3 tc3 g1 vss vss sky130_fd_pr__nfet_01v8 w=2.65 l=1 nf=1 m=8 mult=8 ad=0.7685 as=0.7685 pd=5.88 ps=5.88
xsqc3a iff f3 qc3 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xsqc3b iffn f3n qc3 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xdqc3a iff f3n iff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdqc3b iffn f3 iffn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_qc3 qc3 vss 1f $ wire
cw_tc3 tc3 vss 1f $ wire
xmqr4c qr4 vcf tr4 vss sky130_fd_pr__nfet_01v8 w=1.24 l=1 nf=1 m=16 mult=16 ad=0.3596 as=0.3596 pd=3.06 ps=3.06
xmqr4 tr4 g1 vss vss sky130_fd_pr__nfet_01v8 w=1.24 l=1 nf=1 m=16 mult=16 ad=0.3596 as=0.3596 pd=3.06 ps=3.06
xsqr4a ffs f4 qr4 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xsqr4b grep f4n qr4 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xdqr4a ffs f4n ffs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdqr4b grep f4 grep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_qr4 qr4 vss 1f $ wire
cw_tr4 tr4 vss 1f $ wire
xmqc4c qc4 vcf tc4 vss sky130_fd_pr__nfet_01v8 w=2.65 l=1 nf=1 m=16 mult=16 ad=0.7685 as=0.7685 pd=5.88 ps=5.88
xmqc4 tc4 g1 vss vss sky130_fd_pr__nfet_01v8 w=2.65 l=1 nf=1 m=16 mult=16 ad=0.7685 as=0.7685 pd=5.88 ps=5.88
xsqc4a iff f4 qc4 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xsqc4b iffn f4n qc4 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xdqc4a iff f4n iff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdqc4b iffn f4 iffn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_qc4 qc4 vss 1f $ wire
cw_tc4 tc4 vss 1f $ wire
xmqr5c qr5 vcf tr5 vss sky130_fd_pr__nfet_01v8 w=1.24 l=1 nf=1 m=32 mult=32 ad=0.3596 as=0.3596 pd=3.06 ps=3.06
xmqr5 tr5 g1 vss vss sky130_fd_pr__nfet_01v8 w=1.24 l=1 nf=1 m=32 mult=32 ad=0.3596 as=0.3596 pd=3.06 ps=3.06
xsqr5a ffs f5 qr5 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xsqr5b grep f5n qr5 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xdqr5a ffs f5n ffs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdqr5b grep f5 grep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_qr5 qr5 vss 1f $ wire
cw_tr5 tr5 vss 1f $ wire
xmqc5c qc5 vcf tc5 vss sky130_fd_pr__nfet_01v8 w=2.65 l=1 nf=1 m=32 mult=32 ad=0.7685 as=0.7685 pd=5.88 ps=5.88
xmqc5 tc5 g1 vss vss sky130_fd_pr__nfet_01v8 w=2.65 l=1 nf=1 m=32 mult=32 ad=0.7685 as=0.7685 pd=5.88 ps=5.88
xsqc5a iff f5 qc5 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xsqc5b iffn f5n qc5 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xdqc5a iff f5n iff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdqc5b iffn f5 iffn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_qc5 qc5 vss 1f $ wire
cw_tc5 tc5 vss 1f $ wire
xmqr6c qr6 vcf tr6 vss sky130_fd_pr__nfet_01v8 w=1.24 l=1 nf=1 m=64 mult=64 ad=0.3596 as=0.3596 pd=3.06 ps=3.06
xmqr6 tr6 g1 vss vss sky130_fd_pr__nfet_01v8 w=1.24 l=1 nf=1 m=64 mult=64 ad=0.3596 as=0.3596 pd=3.06 ps=3.06
xsqr6a ffs f6 qr6 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xsqr6b grep f6n qr6 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xdqr6a ffs f6n ffs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdqr6b grep f6 grep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_qr6 qr6 vss 1f $ wire
cw_tr6 tr6 vss 1f $ wire
xmqc6c qc6 vcf tc6 vss sky130_fd_pr__nfet_01v8 w=2.65 l=1 nf=1 m=64 mult=64 ad=0.7685 as=0.7685 pd=5.88 ps=5.88
xmqc6 tc6 g1 vss vss sky130_fd_pr__nfet_01v8 w=2.65 l=1 nf=1 m=64 mult=64 ad=0.7685 as=0.7685 pd=5.88 ps=5.88
xsqc6a iff f6 qc6 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xsqc6b iffn f6n qc6 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xdqc6a iff f6n iff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdqc6b iffn f6 iffn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_qc6 qc6 vss 1f $ wire
cw_tc6 tc6 vss 1f $ wire
xmqr7c qr7 vcf tr7 vss sky130_fd_pr__nfet_01v8 w=1.24 l=1 nf=1 m=128 mult=128 ad=0.3596 as=0.3596 pd=3.06 ps=3.06
xmqr7 tr7 g1 vss vss sky130_fd_pr__nfet_01v8 w=1.24 l=1 nf=1 m=128 mult=128 ad=0.3596 as=0.3596 pd=3.06 ps=3.06
xsqr7a ffs f7 qr7 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xsqr7b grep f7n qr7 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xdqr7a ffs f7n ffs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdqr7b grep f7 grep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_qr7 qr7 vss 1f $ wire
cw_tr7 tr7 vss 1f $ wire
xmqc7c qc7 vcf tc7 vss sky130_fd_pr__nfet_01v8 w=2.65 l=1 nf=1 m=128 mult=128 ad=0.7685 as=0.7685 pd=5.88 ps=5.88
xmqc7 tc7 g1 vss vss sky130_fd_pr__nfet_01v8 w=2.65 l=1 nf=1 m=128 mult=128 ad=0.7685 as=0.7685 pd=5.88 ps=5.88
xsqc7a iff f7 qc7 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xsqc7b iffn f7n qc7 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xdqc7a iff f7n iff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdqc7b iffn f7 iffn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_qc7 qc7 vss 1f $ wire
cw_tc7 tc7 vss 1f $ wire

* sum diode
xmp0 d0 gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 24 units: 2.6 uA each at mid code
xmp0c gp0 vcp d0 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
cw_gp0 gp0 vss 5f $ wire
xcg gp0 vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF: the tail follows a fine step at about the trims' pace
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
xmnoc sq iload so vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 m=7 mult=7 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ cascode unit
xmnoq vd iref sq vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow cascode: keeps the wide one's drain off vd
xmno so iload vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=7 mult=7 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x7/15: the level diode's density equals the vdda generator's
cw_sl sl vss 2f $ wire
cw_so so vss 2f $ wire
cw_sq sq vss 2f $ wire
cw_iload iload vss 5f $ wire

* vddr gate generator
xgs grep ffs vss sky130_fd_pr__res_high_po w=1.41 l=120 m=7 mult=7 $ feed-forward resistor, 3.9 kOhm: 20% over the cells' density, so the ring's fine range at ss and sc stays wide of its band step
xgx ffs fl vss sky130_fd_pr__res_high_po w=1.41 l=70 m=7 mult=7 $ 2.3 kOhm in the level device's path alone: at sc's large loop current the ring's load keeps within 1% of the cells'
xgd vd vbp fl fl sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 m=7 mult=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ level device, one unit a ring segment, own well on its source: the loop through xgf sets its gate where it carries the loop's copy
xgf vdd vd vbp vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=10.44 pd=66.32 ps=74.61 $ follower in weak inversion keeps vd low enough that xgd stays saturated: with the 37 uA sink xgd keeps 0.18 V at ss and 0.46 V at sc at band 15 fine 255 (DC operating point of a frequency deck)
xgfs vbp g0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 37 uA at the reference's density, works down to vbp = 0.12 V: at 4.6 uA the trim gate took over 80 ns to recover from a 7 mV ground bounce at ss, and the ring ran up to 5800 ppm off meanwhile
xgr vdd grep vss sky130_fd_pr__res_high_po w=0.35 l=15.5 m=7 mult=7 $ a ring load's resistor
xgt grep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 m=7 mult=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a ring load's trim: grep sits at the ring's own drop
xgp grep grep gtail vss sky130_fd_pr__nfet_01v8 w=3.56 l=0.15 nf=2 ad=0.5162 as=1.032 pd=4.14 ps=8.28 $ a ring pair half with its gate at the ring's common mode
xgn gtail vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ half a ring tail: exact half-stage current
cw_grep grep vss 3f $ wire
cw_ffs ffs vss 2f $ wire
cw_fl fl vss 2f $ wire
cw_gtail gtail vss 2f $ wire
cw_vbp vbp vss 20f $ wire
cw_vd vd vss 2f $ wire
.ends ring_bias
