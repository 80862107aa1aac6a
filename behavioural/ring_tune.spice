* behavioural ring_tune
* vb_interp carries the frequency at 0.1 V/GHz and vb_main the enable, for the behavioural ring_core only
.subckt ring_tune vcc vdd vss vbn en locked band0 band1 band2 band3 vctrl vmid vb_main vb_interp
.param fbottom = 1.75e9 step = 1.047 kvco = 500e6
Bcode code vss V = (v(band0, vss) > 0.6) + 2 * (v(band1, vss) > 0.6) + 4 * (v(band2, vss) > 0.6) + 8 * (v(band3, vss) > 0.6)
Rcode code vss 1meg
Bfreq vb_interp vss V = 1e-10 * (fbottom * pow(step, v(code, vss)) + kvco * (v(vctrl, vss) - v(vmid, vss)))
Ben vb_main vss V = (v(en, vss) > 0.6) * (v(vbn, vss) > 0.5)
.ends
