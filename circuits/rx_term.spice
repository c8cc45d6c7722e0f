* Receiver termination
.subckt rx_term pad_p pad_n vcm vdd vss

* leg p, six in parallel
xrp1 pad_p vcm vss sky130_fd_pr__res_high_po w=5.73 l=3.95 $ 296 ohm each: six give 49 ohm despite the head resistance
xrp2 pad_p vcm vss sky130_fd_pr__res_high_po w=5.73 l=3.95
xrp3 pad_p vcm vss sky130_fd_pr__res_high_po w=5.73 l=3.95
xrp4 pad_p vcm vss sky130_fd_pr__res_high_po w=5.73 l=3.95
xrp5 pad_p vcm vss sky130_fd_pr__res_high_po w=5.73 l=3.95
xrp6 pad_p vcm vss sky130_fd_pr__res_high_po w=5.73 l=3.95

* leg n, six in parallel
xrn1 pad_n vcm vss sky130_fd_pr__res_high_po w=5.73 l=3.95 $ same as leg p
xrn2 pad_n vcm vss sky130_fd_pr__res_high_po w=5.73 l=3.95
xrn3 pad_n vcm vss sky130_fd_pr__res_high_po w=5.73 l=3.95
xrn4 pad_n vcm vss sky130_fd_pr__res_high_po w=5.73 l=3.95
xrn5 pad_n vcm vss sky130_fd_pr__res_high_po w=5.73 l=3.95
xrn6 pad_n vcm vss sky130_fd_pr__res_high_po w=5.73 l=3.95

* common mode divider
xrtop vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 10.9 kohm: 40 uA with the lower leg
xrbot vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=32.4 $ 3.1 times the upper leg: vcm = 0.76 vdd

* common mode decoupling
xcd vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF: 90 ohm of common-mode return at 1 GHz

cw_vcm vcm vss 10f $ wire
.ends rx_term
