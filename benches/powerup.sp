bias power-up: reference currents after supply ramps from zero, with en high during the ramp or rising later

.param ramp=2n late=0 delay=300n

* gear, because trap rings in the measured currents at the time step
* the tighter reltol and the 0.5 ns step keep Newton off the VBIC junctions' runaway at 125 C, where the
* npn13G2 turn-on otherwise stops the transient with a time step too small
.option method=gear reltol=1e-4

* supplies from zero
vcc vcc 0 pwl(0 0 {ramp} {vcc})
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vcclow vcclow 0 pwl(0 0 {ramp} {vcc - 0.3})
vhalf vhalf 0 pwl(0 0 {ramp} {vdd / 2})

* en from a kit inverter, high with vdd, or held low until delay after the ramp
ven enin 0 pwl(0 0 {ramp} {late * vdd} {ramp + delay} {late * vdd} {ramp + delay + 100p} 0)
xendrive en enin vdd 0 sg13g2_inv_1

xbias vcc vdd 0 en vbn icpbias icmpbias bias

* reference inputs through zero-volt meters, with the wires of pll_core
vmeticp icp_ref icpbias 0
vmeticmp icmp_ref icmpbias 0
xwireicp icp_ref 0 cparasitic c=20f
xwireicmp icmp_ref 0 cparasitic c=20f
xpump vdd 0 icp_ref en 0 vdd 0 vdd vhalf charge_pump
xpreset vdd 0 icmp_ref 0 0 0 0 0 vhalf vmid cmpout filter_preset

* every block on vbn, its CML inputs at the high and low levels
* xph0 has a supply of its own, so its supply current is the measured tail current
vccph0 vccph0 0 pwl(0 0 {ramp} {vcc})
xtune vcc vdd 0 vbn en 0 0 0 0 vdd vhalf vmid vbmain vbinterp ring_tune
xph0 vccph0 vdd 0 vbn en vcc vcclow php0 phn0 phase_buffer
xph1 vcc vdd 0 vbn en vcc vcclow php1 phn1 phase_buffer
xph2 vcc vdd 0 vbn en vcc vcclow php2 phn2 phase_buffer
xph3 vcc vdd 0 vbn en vcc vcclow php3 phn3 phase_buffer
xph4 vcc vdd 0 vbn en vcclow vcc php4 phn4 phase_buffer
xph5 vcc vdd 0 vbn en vcclow vcc php5 phn5 phase_buffer
xph6 vcc vdd 0 vbn en vcclow vcc php6 phn6 phase_buffer
xph7 vcc vdd 0 vbn en vcclow vcc php7 phn7 phase_buffer
xdb1 vcc vdd 0 vbn en vcc vcclow divp divn div_buffer
xdb2 vcc vdd 0 vbn en vcc vcclow dbp2 dbn2 div_buffer
xdb3 vcc vdd 0 vbn en vcc vcclow dbp3 dbn3 div_buffer
xdb4 vcc vdd 0 vbn en vcc vcclow dbp4 dbn4 div_buffer
xdiv2 vcc vdd 0 vbn en divp divn halfp halfn div2_cml

.csparam vddlevel={vdd}
.csparam delay={delay}

.control
set start_max = 0
set vce_max = 0
set failed = 0
let firstfinal = vector(3)
let casenow = 0

* cases: fast ramp, slow ramp, fast ramp with en rising late
compose ramps values 2e-9 20e-6 2e-9
compose lates values 0 0 1
while casenow < 3
  let rampnow = ramps[casenow]
  let latenow = lates[casenow]
  alterparam ramp = $&rampnow
  alterparam late = $&latenow
  reset
  let tstop = rampnow + latenow * delay + 700n
  let maxstep = 0.5n
  if rampnow > 1u
    let maxstep = 5n
  end
  tran 0.1n $&tstop 0 $&maxstep
  let tend = time[length(time) - 1]
  let casefailed = 0
  if tend < tstop - 1n
    let casefailed = 1
    echo "ramp $&rampnow s, late $&latenow: transient stopped at $&tend s"
  end

  * time zero at the end of the ramp, or at the first sample with en above half vdd after its low period
  let t0 = rampnow
  if casefailed = 0 and latenow > 0
    let enhigh = (v(en) gt 0.5 * vddlevel) * (time gt rampnow + 0.5 * delay)
    let t0 = vecmin(time + (1 - enhigh) * tstop)
    if t0 >= tstop
      let casefailed = 1
      echo "ramp $&rampnow s, late $&latenow: en never rose"
    end
  end

  * final value over the last 100 ns, checked against 300 ns earlier and against the first case
  * the start is the first sample after the last one outside 10% of the final value
  if casefailed = 0
    let itail = -i(vccph0)
    let iicp = i(vmeticp)
    let iicmp = i(vmeticmp)
    let endwindow = time ge tstop - 100n
    let earlywindow = (time ge tstop - 400n) * (time le tstop - 300n)
    let tstart = 0
    let index = 0
    foreach current itail iicp iicmp
      let final = mean($current * endwindow) / mean(endwindow)
      let early = mean($current * earlywindow) / mean(earlywindow)
      if casenow = 0
        let firstfinal[$&index] = final
      end
      if final <= 1u or firstfinal[$&index] <= 1u
        let casefailed = 1
        echo "ramp $&rampnow s, late $&latenow: $current never started"
      else
        if abs(early / final - 1) > 0.01 or abs(final / firstfinal[$&index] - 1) > 0.01
          let casefailed = 1
          echo "ramp $&rampnow s, late $&latenow: $current not settled or unlike the first case"
        else
          let lastout = vecmax((abs($current / final - 1) gt 0.1) * time)
          let reach = vecmin(time + (time le lastout) * tstop)
          let tstart = max(tstart, reach - t0)
          let final_ua = final * 1e6
          let reach_ns = (reach - t0) * 1e9
          echo "ramp $&rampnow s, late $&latenow: $current settles at $&final_ua uA, within 10% after $&reach_ns ns"
        end
      end
      let index = index + 1
    end
    let tstart_ns = tstart * 1e9
    if tstart_ns > $start_max
      set start_max = $&tstart_ns
    end

    * largest Vce of the bias cell's npn13G2 outside the diodes
    let vce = max(v(xbias.c2) - v(xbias.e2), v(xbias.cr) - v(xbias.er))
    let vcenow = vecmax(vce)
    if vcenow > $vce_max
      set vce_max = $&vcenow
    end
  end
  if casefailed > 0
    set failed = 1
  end
  let casenow = casenow + 1
end

if $failed > 0
  echo "a case failed, no figures"
else
  echo "start_max_ns = $start_max"
  echo "vce_max_v = $vce_max"
end
.endc
.end
