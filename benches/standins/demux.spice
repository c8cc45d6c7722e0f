* Demux stand-in
.subckt demux q0 q1 q2 q3 q4 q5 q6 q7 q8 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk250
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 r0 r1 vdd vss
aq [q0 q1 q2 q3 q4 q5 q6 q7 q8] [a0 a1 a2 a3 a4 a5 a6 a7 a8] madc
ack [clk7 clk250] [k7 k250] madc
ainv k250 k250b minv
acur0 a0 k7 null null c0 cb0 mdff
aprv0 c0 k7 null null p0 pb0 mdff
acur1 a1 k7 null null c1 cb1 mdff
aprv1 c1 k7 null null p1 pb1 mdff
acur2 a2 k7 null null c2 cb2 mdff
aprv2 c2 k7 null null p2 pb2 mdff
acur3 a3 k7 null null c3 cb3 mdff
aprv3 c3 k7 null null p3 pb3 mdff
acur4 a4 k7 null null c4 cb4 mdff
aprv4 c4 k7 null null p4 pb4 mdff
acur5 a5 k7 null null c5 cb5 mdff
aprv5 c5 k7 null null p5 pb5 mdff
acur6 a6 k7 null null c6 cb6 mdff
aprv6 c6 k7 null null p6 pb6 mdff
acur7 a7 k7 null null c7 cb7 mdff
aprv7 c7 k7 null null p7 pb7 mdff
acur8 a8 k7 null null c8 cb8 mdff
aprv8 c8 k7 null null p8 pb8 mdff
aod0 p0 k250b null null od0 obd0 mdff
aod1 p1 k250b null null od1 obd1 mdff
aod2 p2 k250b null null od2 obd2 mdff
aod3 p3 k250b null null od3 obd3 mdff
aod4 c0 k250b null null od4 obd4 mdff
aod5 c1 k250b null null od5 obd5 mdff
aod6 c2 k250b null null od6 obd6 mdff
aod7 c3 k250b null null od7 obd7 mdff
aoe0 p4 k250b null null oe0 obe0 mdff
aoe1 p5 k250b null null oe1 obe1 mdff
aoe2 p6 k250b null null oe2 obe2 mdff
aoe3 p7 k250b null null oe3 obe3 mdff
aoe4 c4 k250b null null oe4 obe4 mdff
aoe5 c5 k250b null null oe5 obe5 mdff
aoe6 c6 k250b null null oe6 obe6 mdff
aoe7 c7 k250b null null oe7 obe7 mdff
aor0 p8 k250b null null or0 obr0 mdff
aor1 c8 k250b null null or1 obr1 mdff
adac [od0 od1 od2 od3 od4 od5 od6 od7 oe0 oe1 oe2 oe3 oe4 oe5 oe6 oe7 or0 or1] [d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 r0 r1] mdac
.model madc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model minv d_inverter(rise_delay=1p fall_delay=1p)
.model mdff d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p ic=0)
.model mdac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends demux
