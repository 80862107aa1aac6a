* behavioural cml2cmos
.subckt cml2cmos vcc vdd vss vbn en inp inn out
Bout a vss V = v(vdd, vss) * 0.5 * (1 + tanh(30 * v(inp, inn))) * (v(en, vss) > 0.6)
Rout a out 500
Cout out vss 10f
.ends
