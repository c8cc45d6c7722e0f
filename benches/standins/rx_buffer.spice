* Input buffer stand-in
.subckt rx_buffer inp inn outp outn ibias vdd vss
rbias ibias vss 10k
bdiff d 0 v = 0.7*tanh((v(inp)-v(inn))/0.7)
rp d dp 1k
cp dp 0 0.05p
bp outp vss v = 1.2 + 0.5*v(dp)
bn outn vss v = 1.2 - 0.5*v(dp)
.ends rx_buffer
