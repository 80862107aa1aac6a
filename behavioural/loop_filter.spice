* behavioural loop_filter
.subckt loop_filter vctrl vss
R1 vctrl zero 5.01k
C1 zero vss 70.1p
C2 vctrl vss 1.81p
.ends
