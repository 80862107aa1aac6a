* behavioural bias
.subckt bias vcc vdd vss en vbn icp_ref icmp_ref
Bvbn vbn vss V = 1.07 * (v(en, vss) > 0.6)
Gicp icp_ref vss value = {20u} * (v(en, vss) > 0.6)
Gicmp icmp_ref vss value = {10u} * (v(en, vss) > 0.6)
Rleak1 icp_ref vss 100meg
Rleak2 icmp_ref vss 100meg
.ends
