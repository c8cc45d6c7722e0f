* Bond wires
.subckt bondwires vdda_board vssa_board vddc_board vssc_board vdda vssa vddc vssc

* front-end supply pair
la_vdd vdda_board vdda_wire 1n
ra_vdd vdda_wire vdda 0.2
la_vss vssa_board vssa_wire 1n
ra_vss vssa_wire vssa 0.2

* clock supply pair
lc_vdd vddc_board vddc_wire 1n
rc_vdd vddc_wire vddc 0.2
lc_vss vssc_board vssc_wire 1n
rc_vss vssc_wire vssc 0.2
.ends bondwires
