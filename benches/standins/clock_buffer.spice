* Clock buffer stand-in
.subckt clock_buffer ckp ckn clk vdd vss
bc c vss v = v(vdd)*(0.5 + 0.5*tanh(40*(v(ckp)-v(ckn))))
rc c clk 100
cc clk vss 0.2p
rload vdd vss 2.4k
.ends clock_buffer
