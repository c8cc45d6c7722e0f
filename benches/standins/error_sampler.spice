* Error sampler stand-in
.subckt error_sampler inp inn thrp thrn clk q qb vdd vss
bcmp c 0 v = (v(inp) - v(inn)) > (v(thrp) - v(thrn)) ? 1 : 0
aadc [c] [cd] eadc
aclk [clk] [clkd] eclk
adff cd clkd null null qd qbd edff
adac [qd qbd] [q qb] edac
.model eadc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model eclk adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model edff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p ic=0)
.model edac dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.ends error_sampler
