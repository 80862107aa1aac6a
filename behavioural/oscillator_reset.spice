* behavioural oscillator with its divide-by-16 held in reset by div_rst, for the wake run with the control logic
* f_low, f_mid and f_high are the ring frequencies at vctrl 0.4, 0.6 and 0.8 V; delay is the divider's input-to-fb
* delay; the first fb edge comes 16 ring cycles after div_rst falls, as tspc_div8 gives it 8 of its input cycles
.subckt oscillator_reset vdd vss vctrl div_rst fb
.param f_low = 2.3e9 f_mid = 2.5e9 f_high = 2.7e9 delay = 300p
.param f_ref = 2.5e9 ratio = 16 edge = 50p cin = 540f track = 100p
.param slope = {(f_high - f_low) / 0.4} curve = {(f_high - 2 * f_mid + f_low) / 0.08}
.param sharp = {2.2 * ratio / (6.2831853 * f_ref * edge)}

* gate of the ring_tune vctrl pair, cin as the loop bench measures it at the lock voltage
cgate vctrl vss {cin}

* divider reset, 1 while div_rst is high
breset held vss v = u(v(div_rst, vss) - v(vdd, vss) / 2)

* frequency in GHz, a quadratic through the tuning points
bfrequency frequency vss v = 1e-9 * ({f_mid} + {slope} * (min(max(v(vctrl, vss), 0.2), 1.0) - 0.6)
+ + {curve} * (min(max(v(vctrl, vss), 0.2), 1.0) - 0.6) ^ 2)

* phase of f_ref * time at the release, as its sine and cosine, tracked while the reset is held; the first-order
* track lags by its time constant, so it follows a copy led by the same time
bsine sine vss i = (v(sine, vss) - sin(6.2831853 * {f_ref} * (time + {track}) / {ratio})) * v(held, vss) * 1p / {track}
csine sine vss 1p
rsine sine vss 1e12
bcosine cosine vss i = (v(cosine, vss) - cos(6.2831853 * {f_ref} * (time + {track}) / {ratio})) * v(held, vss)
+ * 1p / {track}
ccosine cosine vss 1p
rcosine cosine vss 1e12

* ring cycles since the release less f_ref * time since the release, zero while the reset is held
bdrift vss drift i = 1e-12 * (1e9 * v(frequency, vss) - {f_ref}) * (1 - v(held, vss)) - v(drift, vss) * v(held, vss) * 1e-3
cdrift drift vss 1p
rdrift drift vss 1e12

* ring cycles since the release, counted up to 20, which gates the first fb edge to the 16th cycle
bcount vss count i = 1e-12 * 1e9 * v(frequency, vss) * (1 - v(held, vss)) * u(20 - v(count, vss))
+ - v(count, vss) * v(held, vss) * 1e-3
ccount count vss 1p
rcount count vss 1e12

* fb at the release phase: sin(a - b) = sin a cos b - cos a sin b, with the divider delay as a phase lag
bfb fb_int vss v = v(vdd, vss) / 2 * (1 + tanh({sharp} * (sin(6.2831853 * ({f_ref} * time + v(drift, vss)
+ - 1e9 * v(frequency, vss) * {delay}) / {ratio}) * v(cosine, vss) - cos(6.2831853 * ({f_ref} * time + v(drift, vss)
+ - 1e9 * v(frequency, vss) * {delay}) / {ratio}) * v(sine, vss)))) * u(v(count, vss) - 12) * (1 - v(held, vss))
rfb fb_int fb 500
.ends oscillator_reset
