* behavioural ring supply and bias switches, always on
.subckt ring_switch vcc vdd vss vbn en vccs vbr
rsupply vcc vccs 1
rbias vbn vbr 1
.ends
