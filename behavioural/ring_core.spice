* behavioural ring_core
* a quadrature oscillator with amplitude control; stage k lags stage 1 by (k - 1)/8 of a cycle
.subckt ring_core vcc vss vb_main vb_interp s1p s1n s2p s2n s3p s3n s4p s4n
.param swing = 0.3 sharp = 2
Cx x vss 1p
Cy y vss 1p
Bx vss x I = 1p * (-2 * pi * 1e10 * v(vb_interp, vss) * v(y, vss) + 2e9 * v(x, vss) * (v(vb_main, vss) - v(x, vss) ^ 2 - v(y, vss) ^ 2))
By vss y I = 1p * (2 * pi * 1e10 * v(vb_interp, vss) * v(x, vss) + 2e9 * v(y, vss) * (v(vb_main, vss) - v(x, vss) ^ 2 - v(y, vss) ^ 2))
.ic v(x) = 0 v(y) = 1
B1 d1 vss V = tanh(sharp * v(y, vss))
B2 d2 vss V = tanh(sharp * (v(y, vss) * cos(pi / 4) - v(x, vss) * sin(pi / 4)))
B3 d3 vss V = tanh(sharp * (v(y, vss) * cos(pi / 2) - v(x, vss) * sin(pi / 2)))
B4 d4 vss V = tanh(sharp * (v(y, vss) * cos(3 * pi / 4) - v(x, vss) * sin(3 * pi / 4)))
B1p s1p vss V = v(vcc, vss) - swing / 2 + swing / 2 * v(d1, vss) * v(vb_main, vss)
B1n s1n vss V = v(vcc, vss) - swing / 2 - swing / 2 * v(d1, vss) * v(vb_main, vss)
B2p s2p vss V = v(vcc, vss) - swing / 2 + swing / 2 * v(d2, vss) * v(vb_main, vss)
B2n s2n vss V = v(vcc, vss) - swing / 2 - swing / 2 * v(d2, vss) * v(vb_main, vss)
B3p s3p vss V = v(vcc, vss) - swing / 2 + swing / 2 * v(d3, vss) * v(vb_main, vss)
B3n s3n vss V = v(vcc, vss) - swing / 2 - swing / 2 * v(d3, vss) * v(vb_main, vss)
B4p s4p vss V = v(vcc, vss) - swing / 2 + swing / 2 * v(d4, vss) * v(vb_main, vss)
B4n s4n vss V = v(vcc, vss) - swing / 2 - swing / 2 * v(d4, vss) * v(vb_main, vss)
.ends
