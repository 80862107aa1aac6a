cml2cmos powered down: largest sg13_lv gate voltage with the inputs at vcc and vcc up before vdd
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* vdd and vcc come from the corner
.param vcc_high={max(vcc, 2.625)}
.option method=trap

* vcc ramps in 1 us with vdd still off, then vdd ramps in 1 us
vcc vcc 0 pwl(0 0 0.2u 0 1.2u {vcc_high})
vdd vdd 0 pwl(0 0 2u 0 3u {vdd})
vbn vbn 0 0
ven en 0 0

* divider outputs with their tails off sit at vcc through the load resistors
xrp vcc inp 0 rppd w=2e-6 l=5.5e-6 b=0 m=1
xrn vcc inn 0 rppd w=2e-6 l=5.5e-6 b=0 m=1

xdut vcc vdd 0 vbn en inp inn out cml2cmos
xload outb out vdd 0 sg13g2_inv_1
xwire outb 0 cparasitic c=6f

.control
tran 1n 5u

* gates of every sg13_lv device, the converter's, its enable and the load inverter's
let gate = max(v(en), v(out))
foreach node ga gb oa ob pa pb en_n
  let gate = max(gate, v(xdut.$node))
end
let lv_gate_max_v = vecmax(gate)
print lv_gate_max_v

* vcc up with vdd still off, where the oxide limit alone applies
* the vdd ramp from 2 to 3 us and the first microsecond after it are bounded by neither row, only printed above
let vdd_off = time lt 2u
let lv_gate_off_max_v = vecmax(gate * vdd_off)
print lv_gate_off_max_v

* settled rise over vdd, the largest over the last 1 us of the run, 1 us after vdd reached its value
* pa and en_n overshoot vdd by up to 0.9 uV for about 0.2 us after the end of the vdd ramp, and still by
* 0.1 to 0.3 uV at ff with gear integration or with 0.05 ns steps, before they settle under it
let settled = time ge 4u
let lv_gate_over_vdd_mv = 1000 * vecmax((gate - v(vdd)) * settled - 10 * (1 - settled))
print lv_gate_over_vdd_mv
.endc
.end
