charge pump: UP and DN current over the vctrl window
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2 vcc=2.5
.param start=3u slot=1u
.option method=trap
.csparam start={start}
.csparam slot={slot}

* the bias cell finds no operating point at ss and ff, so the supplies ramp and every step is a transient
vcc vcc 0 pwl(0 0 10n {vcc})
vdd vdd 0 pwl(0 0 10n {vdd})

* bias and pump
xbias vcc vdd 0 vdd vbn icp_ref icmp_ref bias
xcmpload icmp_ref icmp_ref vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xpump vdd 0 icp_ref vdd up upb dn dnb vctrl charge_pump

* UP alone in even slots, DN alone in odd slots
vup up 0 pulse(0 {vdd} {start} 1n 1n {slot-1n} {2*slot})
vupb upb 0 pulse({vdd} 0 {start} 1n 1n {slot-1n} {2*slot})
vdn dn 0 pulse(0 {vdd} {start+slot} 1n 1n {slot-1n} {2*slot})
vdnb dnb 0 pulse({vdd} 0 {start+slot} 1n 1n {slot-1n} {2*slot})

* vctrl held through about 20 Ohm of rppd, 0.4 to 0.8 V in 0.1 V steps
vhold hold 0 pwl(0 0.4 {start+2*slot} 0.4 {start+2*slot+1n} 0.5 {start+4*slot} 0.5 {start+4*slot+1n} 0.6
+ {start+6*slot} 0.6 {start+6*slot+1n} 0.7 {start+8*slot} 0.7 {start+8*slot+1n} 0.8)
xrhold hold vctrl 0 rppd w=20e-6 l=1e-6 m=1 b=0

.tran 1n {start+10*slot}

.control
run
let iup = vector(5)
let idn = vector(5)
let step = 0
while step < 5
  unlet iup_now idn_now vup_now vdn_now
  let from = start + step * 2 * slot + 0.7 * slot
  let to = from + 0.29 * slot
  meas tran iup_now avg i(vhold) from=$&from to=$&to
  meas tran vup_now avg v(vctrl) from=$&from to=$&to
  let from = from + slot
  let to = to + slot
  meas tran idn_now avg i(vhold) from=$&from to=$&to
  meas tran vdn_now avg v(vctrl) from=$&from to=$&to
  let iup[step] = iup_now * 1e6
  let idn[step] = -idn_now * 1e6
  let up_now = iup[step]
  let dn_now = idn[step]
  echo "vctrl $&vup_now V up $&up_now uA, vctrl $&vdn_now V dn $&dn_now uA"
  let step = step + 1
end

let mismatch = 200 * abs(iup - idn) / (iup + idn)
let icp_up_ua = iup[2]
let icp_dn_ua = idn[2]
let match_max_pct = vecmax(mismatch)
print icp_up_ua icp_dn_ua match_max_pct
.endc
.end
