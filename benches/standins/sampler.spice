* Sampler stand-in
.subckt sampler inp inn clk q qb vdd vss
bcmp c 0 v = v(inp) > v(inn) ? 1 : 0
aadc [c] [cd] sadc
aclk [clk] [clkd] sclk
adff cd clkd null null qd qbd sdff
adac [qd qbd] [q qb] sdac
.model sadc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model sclk adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model sdff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p ic=0)
.model sdac dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.ends sampler
