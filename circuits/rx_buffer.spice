* Input buffer
.subckt rx_buffer inp inn outp outn ibias vdd vss

* reference voltage
xmr ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=1 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 12 uA/um of iref: the nfet's temperature-stable point, 0.89 V

* reference amplifier
xra oa sense st vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ wide and weak: the tail keeps 0.2 V at sc
xrb ob ibias st vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matches xra
xla oa oa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about the density of xpd: ob sits near oa
xlb ob oa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xla
xrt st vss vss sky130_fd_pr__res_high_po w=0.35 l=24 $ 24 kohm: about 10 uA for the pair
xcc ob vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF: dominant pole of the reference loop, under 6% overshoot

* reference current, the reference voltage across 20 load units
xpd sense ob vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=6.96 pd=45.8 ps=54.96 $ 92 uA at 2.3 uA/um
xu1 sense r1 vss sky130_fd_pr__res_high_po w=2.85 l=3 $ load unit: the load's drop then holds over the resistor corner
xu2 r1 r2 vss sky130_fd_pr__res_high_po w=2.85 l=3
xu3 r2 r3 vss sky130_fd_pr__res_high_po w=2.85 l=3
xu4 r3 r4 vss sky130_fd_pr__res_high_po w=2.85 l=3
xu5 r4 r5 vss sky130_fd_pr__res_high_po w=2.85 l=3
xu6 r5 r6 vss sky130_fd_pr__res_high_po w=2.85 l=3
xu7 r6 r7 vss sky130_fd_pr__res_high_po w=2.85 l=3
xu8 r7 r8 vss sky130_fd_pr__res_high_po w=2.85 l=3
xu9 r8 r9 vss sky130_fd_pr__res_high_po w=2.85 l=3
xu10 r9 r10 vss sky130_fd_pr__res_high_po w=2.85 l=3
xu11 r10 r11 vss sky130_fd_pr__res_high_po w=2.85 l=3
xu12 r11 r12 vss sky130_fd_pr__res_high_po w=2.85 l=3
xu13 r12 r13 vss sky130_fd_pr__res_high_po w=2.85 l=3
xu14 r13 r14 vss sky130_fd_pr__res_high_po w=2.85 l=3
xu15 r14 r15 vss sky130_fd_pr__res_high_po w=2.85 l=3
xu16 r15 r16 vss sky130_fd_pr__res_high_po w=2.85 l=3
xu17 r16 r17 vss sky130_fd_pr__res_high_po w=2.85 l=3
xu18 r17 r18 vss sky130_fd_pr__res_high_po w=2.85 l=3
xu19 r18 r19 vss sky130_fd_pr__res_high_po w=2.85 l=3
xu20 r19 vss vss sky130_fd_pr__res_high_po w=2.85 l=3

* input common mode
xcp inp cm vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 19 kohm: 0.3% of the termination's load
xcn inn cm vss sky130_fd_pr__res_high_po w=0.35 l=20 $ matches xcp

* tail bias
xpo bias ob vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=6.96 pd=45.8 ps=54.96 $ matches xpd: the drain sits near sense
xrep bias cm md vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ the pair's density: md sits at the tails' V_DS
xmb md bias vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.35 nf=2 ad=1.218 as=2.436 pd=8.98 ps=17.96 $ two fingers of the tails: one gave 14 mV of x0 sigma
xtp sp bias vss vss sky130_fd_pr__nfet_01v8 w=130.2 l=0.35 nf=31 ad=19.49 as=19.49 pd=143.7 ps=143.7 $ 31 fingers: 1.43 mA
xtn sn bias vss vss sky130_fd_pr__nfet_01v8 w=130.2 l=0.35 nf=31 ad=19.49 as=19.49 pd=143.7 ps=143.7 $ matches xtp

* degenerated pair
xm1 outn inp sp vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ wide: 1/gm of 70 ohm against 240 ohm of degeneration a side
xm2 outp inn sn vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ matches xm1
xrs sp sn vss sky130_fd_pr__res_high_po w=2.85 l=3 $ one unit, 485 ohm: gain of 0.7 with the loads

* loads, two units each
xrlp1 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=3 $ 243 ohm with xrlp2: 0.35 V drop puts x0 near the line common mode
xrlp2 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=3
xrln1 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=3 $ matches xrlp1
xrln2 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=3

cw_ibias ibias vss 10f $ wire
cw_oa oa vss 2f $ wire
cw_ob ob vss 5f $ wire
cw_st st vss 2f $ wire
cw_sense sense vss 5f $ wire
cw_r1 r1 vss 1f $ wire
cw_r2 r2 vss 1f $ wire
cw_r3 r3 vss 1f $ wire
cw_r4 r4 vss 1f $ wire
cw_r5 r5 vss 1f $ wire
cw_r6 r6 vss 1f $ wire
cw_r7 r7 vss 1f $ wire
cw_r8 r8 vss 1f $ wire
cw_r9 r9 vss 1f $ wire
cw_r10 r10 vss 1f $ wire
cw_r11 r11 vss 1f $ wire
cw_r12 r12 vss 1f $ wire
cw_r13 r13 vss 1f $ wire
cw_r14 r14 vss 1f $ wire
cw_r15 r15 vss 1f $ wire
cw_r16 r16 vss 1f $ wire
cw_r17 r17 vss 1f $ wire
cw_r18 r18 vss 1f $ wire
cw_r19 r19 vss 1f $ wire
cw_bias bias vss 10f $ wire
cw_md md vss 3f $ wire
cw_cm cm vss 3f $ wire
cw_sp sp vss 5f $ wire
cw_sn sn vss 5f $ wire
cw_outp outp vss 8f $ wire
cw_outn outn vss 8f $ wire
.ends rx_buffer
