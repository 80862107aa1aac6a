charge pump and detector: UP and DN current, static phase offset, overlap, dead zone and divider reset

* the default charge tolerance lets the zero-skew charge wander by 1 fC with the step size, and 1e-16 stalls the bias
.option chgtol=1e-15

* one vctrl level after another, 0.4 to 0.8 V: an UP slot that opens with the step of vctrl, a DN slot,
* then the bursts of that level
* the UP slot lasts 0.3 us and the DN current is read after it, because both currents ring for about 0.3 us
* after a step of vctrl, at ss most
* the bias and the pump have settled within 0.6 us of the supply ramp at every corner
.param start=0.6u up_slot=0.3u down_slot=0.1u pause=20n per=6.4n edge=80p settle=10 cycles=5 window=3
.param lead=2 standby=6 after=3 retime=0.3n
.param level0={start}
.param low={level0+up_slot+down_slot}
.param level1={low+settle*per+pause}
.param level2={level1+up_slot+down_slot}
.param middle={level2+up_slot+down_slot}
.param skewed={middle+settle*per}
.param reset={skewed+6*cycles*per+pause}
.param level3={reset+(lead+standby+after)*per+pause}
.param level4={level3+up_slot+down_slot}
.param pulsed={level4+up_slot+down_slot}
.param stop={pulsed+settle*per+pause}
.csparam level0={level0}
.csparam level1={level1}
.csparam level2={level2}
.csparam level3={level3}
.csparam level4={level4}
.csparam up_slot={up_slot}
.csparam down_slot={down_slot}
.csparam per={per}
.csparam settle={settle}
.csparam cycles={cycles}
.csparam window={window}
.csparam pulsed={pulsed}
.csparam middle={middle}
.csparam skewed={skewed}
.csparam low={low}
.csparam reset={reset}
.csparam lead={lead}
.csparam standby={standby}
.csparam stop={stop}
.csparam supply={vdd}

* the bias cell finds no operating point at ss and ff, so the supplies ramp and every step is a transient
vcc vcc 0 pwl(0 0 10n {vcc})
vdd vdd 0 pwl(0 0 10n {vdd})

* bias, detector and pump
xbias vcc vdd 0 vdd vbn icp_ref icmp_ref bias
xcmpload icmp_ref icmp_ref vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xpfd vdd 0 ref fb up upb dn dnb div_rst pfd
xpump vdd 0 icp_ref vdd up upb dn dnb vctrl charge_pump


* current slots, each opening with two edges 5 ns apart: the first resets the other side, the second sets
* this one
vrefa0 refsrc r1 pulse(0 {vdd} {level0} {edge} {edge} 2n 5n 2)
vrefa1 r1 r2 pulse(0 {vdd} {level1} {edge} {edge} 2n 5n 2)
vrefa2 r2 r3 pulse(0 {vdd} {level2} {edge} {edge} 2n 5n 2)
vrefa3 r3 r4 pulse(0 {vdd} {level3} {edge} {edge} 2n 5n 2)
vrefa4 r4 r5 pulse(0 {vdd} {level4} {edge} {edge} 2n 5n 2)
vfba0 fbsrc f1 pulse(0 {vdd} {level0+up_slot} {edge} {edge} 2n 5n 2)
vfba1 f1 f2 pulse(0 {vdd} {level1+up_slot} {edge} {edge} 2n 5n 2)
vfba2 f2 f3 pulse(0 {vdd} {level2+up_slot} {edge} {edge} 2n 5n 2)
vfba3 f3 f4 pulse(0 {vdd} {level3+up_slot} {edge} {edge} 2n 5n 2)
vfba4 f4 f5 pulse(0 {vdd} {level4+up_slot} {edge} {edge} 2n 5n 2)

* 156.25 MHz bursts right after the DN slot of their level: zero skew at 0.4 V, zero skew and fb skews of
* -20 to 20 ps at 0.6 V, zero skew at 0.8 V
vrefl r5 r6 pulse(0 {vdd} {low} {edge} {edge} {per/2-edge} {per} {settle})
vrefm r6 r7 pulse(0 {vdd} {middle} {edge} {edge} {per/2-edge} {per} {settle+6*cycles})
vrefh r7 r8 pulse(0 {vdd} {pulsed} {edge} {edge} {per/2-edge} {per} {settle})
vfbl f5 f6 pulse(0 {vdd} {low} {edge} {edge} {per/2-edge} {per} {settle})
vfbm f6 f7 pulse(0 {vdd} {middle} {edge} {edge} {per/2-edge} {per} {settle})
vfbs1 f7 f8 pulse(0 {vdd} {skewed-20p} {edge} {edge} {per/2-edge} {per} {cycles})
vfbs2 f8 f9 pulse(0 {vdd} {skewed+cycles*per-10p} {edge} {edge} {per/2-edge} {per} {cycles})
vfbs3 f9 f10 pulse(0 {vdd} {skewed+2*cycles*per-5p} {edge} {edge} {per/2-edge} {per} {cycles})
vfbs4 f10 f11 pulse(0 {vdd} {skewed+3*cycles*per+5p} {edge} {edge} {per/2-edge} {per} {cycles})
vfbs5 f11 f12 pulse(0 {vdd} {skewed+4*cycles*per+10p} {edge} {edge} {per/2-edge} {per} {cycles})
vfbs6 f12 f13 pulse(0 {vdd} {skewed+5*cycles*per+20p} {edge} {edge} {per/2-edge} {per} {cycles})
vfbh f13 f14 pulse(0 {vdd} {pulsed} {edge} {edge} {per/2-edge} {per} {settle})

* divider reset at 0.6 V after the skews, with ref running throughout and fb stopped for the standby cycles
* div_rst switches retime after a reference edge as the clk_ctrl register drives it, and fb restarts aligned with ref
vrefr r8 0 pulse(0 {vdd} {reset} {edge} {edge} {per/2-edge} {per} {lead+standby+after})
vfbr1 f14 f15 pulse(0 {vdd} {reset} {edge} {edge} {per/2-edge} {per} {lead})
vfbr2 f15 0 pulse(0 {vdd} {reset+(lead+standby)*per} {edge} {edge} {per/2-edge} {per} {after})
vrst rstsrc 0 pulse(0 {vdd} {reset+(lead-1)*per+retime} {edge} {edge} {standby*per-edge} {stop} 1)

* source resistance of the reference, divider and reset outputs
xrref refsrc ref 0 rppd w=1e-6 l=1e-6 m=1 b=0
xrfb fbsrc fb 0 rppd w=1e-6 l=1e-6 m=1 b=0
xrrst rstsrc div_rst 0 rppd w=1e-6 l=1e-6 m=1 b=0

* vctrl held through about 20 Ohm of rppd, stepped by 0.1 V at the start of each level
vhold hold 0 pwl(0 0.4 {level1} 0.4 {level1+1n} 0.5 {level2} 0.5 {level2+1n} 0.6
+ {level3} 0.6 {level3+1n} 0.7 {level4} 0.7 {level4+1n} 0.8)
xrhold hold vctrl 0 rppd w=20e-6 l=1e-6 m=1 b=0

* start from all nodes at zero with the supplies, because the operating point at ff stops on a NaN in the bias HBTs
* with steps of up to 1 ns the bias HBTs at ff also met a NaN on the ramp or in mid-run and stopped the transient
.tran 1n {stop} 0 0.25n uic

.control
run
let failed = 0

* an aborted transient still leaves its vectors, and measures clipped to them
let last = length(time) - 1
if time[last] < stop * 0.9999
  let failed = failed + 1
end

* currents
let levels = vector(5)
let levels[0] = level0
let levels[1] = level1
let levels[2] = level2
let levels[3] = level3
let levels[4] = level4
let iup = vector(5)
let idn = vector(5)
let step = 0
while step < 5
  let from = levels[step] + 0.7 * up_slot
  let to = from + 0.29 * up_slot
  let iup_now = 1e99
  let idn_now = 1e99
  meas tran iup_now avg i(vhold) from=$&from to=$&to
  let from = levels[step] + up_slot + 0.7 * down_slot
  let to = from + 0.29 * down_slot
  meas tran idn_now avg i(vhold) from=$&from to=$&to
  if iup_now = 1e99 or idn_now = 1e99
    let failed = failed + 1
  end
  let iup[step] = iup_now * 1e6
  let idn[step] = -idn_now * 1e6
  let step = step + 1
end
let mismatch = 200 * abs(iup - idn) / (iup + idn)

* net charge a cycle in fC over the last cycles of each burst: 0.8, 0.6 and 0.4 V, then the six skews
let ends = vector(9)
let ends[0] = pulsed + settle * per
let ends[1] = middle + settle * per
let ends[2] = low + settle * per
let index = 0
while index < 6
  let ends[index + 3] = skewed + (index + 1) * cycles * per
  let index = index + 1
end
let charge = vector(9)
let index = 0
while index < 9
  let to = ends[index] - 1n
  let from = to - window * per
  let q_now = 1e99
  meas tran q_now integ i(vhold) from=$&from to=$&to
  if q_now = 1e99
    let failed = failed + 1
  end
  let charge[index] = q_now * 1e15 / window
  let index = index + 1
end

* static offset, charge over the pump current at that vctrl
let offset = vector(3)
let offset[0] = 2000 * charge[0] / (iup[4] + idn[4])
let offset[1] = 2000 * charge[1] / (iup[2] + idn[2])
let offset[2] = 2000 * charge[2] / (iup[0] + idn[0])

* dead zone: distance of the six skews from the line through the 20 ps points
let skew = vector(6)
let skew[0] = -20
let skew[1] = -10
let skew[2] = -5
let skew[3] = 5
let skew[4] = 10
let skew[5] = 20
let skewed_charge = vector(6)
let index = 0
while index < 6
  let skewed_charge[index] = charge[index + 3]
  let index = index + 1
end
let slope = (skewed_charge[5] - skewed_charge[0]) / 40
let line = skewed_charge[0] + (skew + 20) * slope
let deadzone = 100 * abs(skewed_charge - line) / (20 * abs(slope))

* overlap of UP and DN on the last zero-skew cycle at 0.6 V
let from = middle + (settle - 1) * per - 1n
let half = supply / 2
let up_on = 1e99
let up_off = 1e99
let dn_on = 1e99
let dn_off = 1e99
meas tran up_on when v(up)=$&half rise=1 td=$&from
meas tran up_off when v(up)=$&half fall=1 td=$&from
meas tran dn_on when v(dn)=$&half rise=1 td=$&from
meas tran dn_off when v(dn)=$&half fall=1 td=$&from
if up_on = 1e99 or up_off = 1e99 or dn_on = 1e99 or dn_off = 1e99
  let failed = failed + 1
end
let first_off = up_off
if dn_off < up_off
  let first_off = dn_off
end
let last_on = up_on
if dn_on > up_on
  let last_on = dn_on
end

* charge a cycle while div_rst is high and in the first cycle after its release
let reset_charge = vector(standby + 1)
let index = 0
while index < standby + 1
  let from = reset + (lead + index) * per - 1n
  let to = from + per
  let q_now = 1e99
  meas tran q_now integ i(vhold) from=$&from to=$&to
  if q_now = 1e99
    let failed = failed + 1
  end
  let reset_charge[index] = q_now * 1e15
  let index = index + 1
end

* both sides must answer the first aligned edges after the release, or a dead detector would pass
let from = reset + (lead + standby) * per - 1n
let to = from + 2n
let up_peak = 0
let dn_peak = 0
meas tran up_peak max v(up) from=$&from to=$&to
meas tran dn_peak max v(dn) from=$&from to=$&to
if up_peak < half or dn_peak < half
  let failed = failed + 1
end

if failed = 0
  let icp_up_ua = iup[2]
  let icp_dn_ua = idn[2]
  let match_max_pct = vecmax(mismatch)
  let offset_max_ps = vecmax(abs(offset))
  let overlap_ps = 1e12 * (first_off - last_on)
  let deadzone_error_pct = vecmax(deadzone)
  let reset_charge_fc = vecmax(abs(reset_charge))
  print icp_up_ua icp_dn_ua match_max_pct offset_max_ps overlap_ps deadzone_error_pct reset_charge_fc
else
  echo "$&failed measures failed, no figures"
end
.endc
.end
