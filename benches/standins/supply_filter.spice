* Supply filter stand-in
.subckt supply_filter vddc vddr vss
rs vddc vddr 5
cr vddr vss 50p
rd vddc d 2
cd d vss 200p
.ends supply_filter
