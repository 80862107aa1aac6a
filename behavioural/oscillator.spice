* behavioural oscillator with its divide-by-16, for the settling run
* f_low, f_mid and f_high are the ring frequencies at vctrl 0.4, 0.6 and 0.8 V; delay is the divider's input-to-fb
* delay; phase is the fb phase at time 0, in fb cycles; fb is held low until release, as by the divider's reset
.subckt oscillator vdd vss vctrl fb
.param f_low = 2.3e9 f_mid = 2.5e9 f_high = 2.7e9 delay = 300p phase = -0.5 release = 0
.param f_ref = 2.5e9 ratio = 16 edge = 50p cin = 540f
.param slope = {(f_high - f_low) / 0.4} curve = {(f_high - 2 * f_mid + f_low) / 0.08}
.param sharp = {2.2 * ratio / (6.2831853 * f_ref * edge)}

* gate of the ring_tune vctrl pair, cin as the loop bench measures it at the lock voltage
cgate vctrl vss {cin}

* frequency in GHz, a quadratic through the tuning points
bfrequency frequency vss v = 1e-9 * ({f_mid} + {slope} * (min(max(v(vctrl, vss), 0.2), 1.0) - 0.6)
+ + {curve} * (min(max(v(vctrl, vss), 0.2), 1.0) - 0.6) ^ 2)

* oscillator phase less f_ref * time, in cycles; the step keeps the operating point at zero drift
bdrift vss drift i = 1e-12 * (1e9 * v(frequency, vss) - {f_ref}) * u(time)
cdrift drift vss 1p
rdrift drift vss 1e12

* the divider delay is taken as a phase lag at the present frequency, exact while the frequency holds
bfb fb_int vss v = v(vdd, vss) / 2 * (1 + tanh({sharp} * sin(6.2831853 * (({f_ref} * time + v(drift, vss)
+ - 1e9 * v(frequency, vss) * {delay}) / {ratio} + {phase})))) * u(time - {release})
rfb fb_int fb 500
.ends oscillator
