* Divider stand-in
.subckt divider clk clk250 clk125 vdd vss
aclk [clk] [clkd] vadc
adiv2 d2 clkd null null q2 d2 vdff
adiv4 d4 q2 null null q4 d4 vdff
adac [q2 q4] [clk250 clk125] vdac
.model vadc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model vdff d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=1p fall_delay=1p ic=0)
.model vdac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends divider
