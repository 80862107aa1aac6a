* behavioural divider supply and bias switches, always on, with ready following en
.subckt divider_switch vcc vdd vss vbn en inp inn vccd vbd ready
rsupply vcc vccd 1
rbias vbn vbd 1
rready en ready 1
.ends
