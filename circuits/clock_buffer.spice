* Clock buffer
.subckt clock_buffer ckp ckn clk vdd vss

* input coupling
xcp ckp ga sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF: passes about 90% of the swing to the first gate at 500 MHz
xcn ckn gb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matches xcp
cw_ga ga vss 2f $ wire
cw_gb gb vss 2f $ wire

* self-biased first inverters
xpa1 a1 ga vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x the nfet: trip point near mid-supply
xna1 a1 ga vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: gain of 6 at tt and 2 at sc at 500 MHz, sets the input load
xra ga a1 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm: 5 ns bias time constant with xcp, well above the 2 ns period
xpb1 b1 gb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xpa1
xnb1 b1 gb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xna1
xrb gb b1 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ matches xra
cw_a1 a1 vss 2f $ wire
cw_b1 b1 vss 2f $ wire

* inverters of stage 2
xpa2 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=4 ad=1.232 as=1.849 pd=9.66 ps=14.49 $ 1.7x the nfet: centres the duty cycle over corners
xna2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ fan-out of 2.5 from stage 1
xpb2 b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=4 ad=1.232 as=1.849 pd=9.66 ps=14.49 $ matches xpa2
xnb2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ matches xna2
cw_a2 a2 vss 3f $ wire
cw_b2 b2 vss 3f $ wire

* cross-coupled alignment after stage 2
xpx2 b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ weak: a twelfth of stage 2, pulls the chains into step without latching
xnx2 b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak
xpy2 a2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ weak
xny2 a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak

* inverters of stage 3
xpa3 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9 $ fan-out of 2
xna3 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ fan-out of 2
xpb3 b3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9 $ matches xpa3
xnb3 b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ matches xna3
cw_a3 a3 vss 3f $ wire
cw_b3 b3 vss 3f $ wire

* output driver and its dummy
xpa4 clk a3 vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38 $ 3x the nfet: fast rising edge, which fires the samplers
xna4 clk a3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9 $ 20 um: about 0.2 ps of skew per fF of load
xpb4 dummy b3 vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38 $ dummy: loads b3 like a3
xnb4 dummy b3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9 $ dummy
cw_dummy dummy vss 3f $ wire
.ends clock_buffer
