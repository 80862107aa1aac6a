* behavioural filter_preset
.subckt filter_preset vdd vss icmp_ref hold preset0 preset1 preset2 preset3 vctrl vmid cmp_out
Bcode code vss V = (v(preset0, vss) > 0.6) + 2 * (v(preset1, vss) > 0.6) + 4 * (v(preset2, vss) > 0.6) + 8 * (v(preset3, vss) > 0.6)
Rcode code vss 1meg
Btap tap vss V = 0.4 + v(code, vss) * 0.4 / 15
Vmid vmid vss 0.6
Bhold vctrl vss I = (v(hold, vss) > 0.6) * (v(vctrl, vss) - v(tap, vss)) / 2k
Bcmp cmp_out vss V = v(vdd, vss) * 0.5 * (1 + tanh(200 * (v(vctrl, vss) - v(tap, vss))))
Rref icmp_ref vss 60k
.ends
