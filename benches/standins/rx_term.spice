* Termination stand-in
.subckt rx_term pad_p pad_n vcm vdd vss
rp pad_p vcm 50
rn pad_n vcm 50
rtop vdd vcm 2k
rbot vcm vss 5.2k
cdec vcm vss 10p
.ends rx_term
