rovphase loop closed on behavioural blocks

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../behavioural/bias.spice
.include ../behavioural/ring_core.spice
.include ../behavioural/ring_tune.spice
.include ../behavioural/phase_buffer.spice
.include ../behavioural/div_buffer.spice
.include ../behavioural/div2_cml.spice
.include ../behavioural/cml2cmos.spice
.include ../behavioural/tspc_div8.spice
* the switch stubs come before the levels, whose own switch cells ngspice then ignores
.include ../behavioural/ring_switch.spice
.include ../behavioural/divider_switch.spice
.include ../behavioural/ref_rx.spice
.include ../behavioural/pfd.spice
.include ../behavioural/charge_pump.spice
.include ../behavioural/loop_filter.spice
.include ../behavioural/filter_preset.spice
.include ../spice/ring.spice
.include ../spice/divider.spice
.include ../spice/pll_core.spice

.param vdd = 1.2 vcc = 2.5
.param tref = 6.4n delay = 3.2n tstop = 1.2u

* supplies and control inputs
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* reference with real edges through a source resistance
vref ref_src 0 pulse(0 {vdd} {delay} 80p 80p {tref / 2 - 80p} {tref})
rref ref_src ref_in 200

* band 8 and preset tap 5 sit next to 2.5 GHz in the behavioural ring
xdut vcc vdd 0 ref_in high high high low low low low high high low high low low high low
+ p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 fb clk_ctrl fb_cnt cmp_out pll_core
.ic v(xdut.vctrl) = 0.5333 v(xdut.xfilter.zero) = 0.5333

c0p p0 0 20f
c1p p1 0 20f
c2p p2 0 20f
c3p p3 0 20f
c4p p4 0 20f
c5p p5 0 20f
c6p p6 0 20f
c7p p7 0 20f
c0n n0 0 20f
c1n n1 0 20f
c2n n2 0 20f
c3n n3 0 20f
c4n n4 0 20f
c5n n5 0 20f
c6n n6 0 20f
c7n n7 0 20f

.option method = trap
.tran 4p {tstop} uic
* measures stay in the control section, because a netlist .meas makes ngspice -b run the transient twice
.csparam half = {vdd / 2} level = {vcc - 0.15} tail = {tstop - 3 * tref} tail_fb = {tstop - 3 * tref - tref / 2}
.csparam last = {tstop - 20n} final = {tstop - tref}

.control
set norefvalue
run
wrdata closure_behavioural.txt v(xdut.ref) v(fb) v(xdut.vctrl)
meas tran error_start trig v(xdut.ref) val = $&half rise = 2 targ v(fb) val = $&half rise = 2
meas tran error_end trig v(xdut.ref) val = $&half rise = 1 td = $&tail targ v(fb) val = $&half rise = 1 td = $&tail_fb
meas tran out_period trig v(p0) val = $&level rise = 1 td = $&last targ v(p0) val = $&level rise = 41 td = $&last
meas tran vctrl_end_v find v(xdut.vctrl) at = $&final
let phase_error_start_ps = error_start * 1e12
let phase_error_end_ps = error_end * 1e12
let f_out_ghz = 40 / out_period * 1e-9
print phase_error_start_ps phase_error_end_ps f_out_ghz vctrl_end_v
.endc

.end
