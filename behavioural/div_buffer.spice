* behavioural div_buffer
.subckt div_buffer vcc vdd vss vbn en inp inn outp outn
.param swing = 0.3
Bon on vss V = (v(en, vss) > 0.6) * (v(vbn, vss) > 0.5)
Bp ap vss V = v(vcc, vss) - swing / 2 + swing / 2 * tanh(4 * v(inp, inn)) * v(on, vss)
Bn an vss V = v(vcc, vss) - swing / 2 - swing / 2 * tanh(4 * v(inp, inn)) * v(on, vss)
Rp ap outp 200
Rn an outn 200
Cp outp vss 20f
Cn outn vss 20f
.ends
