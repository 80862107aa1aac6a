* behavioural charge_pump
.subckt charge_pump vdd vss icp_ref en up upb dn dnb vctrl
.param icp = 60u
Bpump vss vctrl I = icp * (v(en, vss) > 0.6) * (v(up, vss) - v(dn, vss)) / max(v(vdd, vss), 0.1)
Rref icp_ref vss 30k
.ends
