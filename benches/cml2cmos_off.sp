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
let lv_gate_max_v = 0
foreach gate ga gb oa ob pa pb en_n
  let peak = vecmax(v(xdut.$gate))
  if peak > lv_gate_max_v
    let lv_gate_max_v = peak
  end
end
let peak = vecmax(v(en))
if peak > lv_gate_max_v
  let lv_gate_max_v = peak
end
let peak = vecmax(v(out))
if peak > lv_gate_max_v
  let lv_gate_max_v = peak
end
print lv_gate_max_v
.endc
.end
