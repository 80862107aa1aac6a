* behavioural loop_filter
.subckt loop_filter vctrl vss
R1 vctrl zero 8k
C1 zero vss 45p
C2 vctrl vss 1.5p
.ends
