divider from a ring-like cml stage through div_buffer: fb frequency, division range, converter duty and npn13G2 vce
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/divider.spice

.param fin=2.5e9 drive=2n release=25n powered=0
.option method=trap

* supplies ramp from zero, vcc first, in the nominal run
* the sweep sets powered to start from the operating point at full supplies with the divider in reset,
* which converges at every corner and saves the wake of the supply header in each run
vcc vcc 0 pwl(0 {powered*vcc} 1n {vcc})
vdd vdd 0 pwl(0 {powered*vdd} 1n {powered*vdd} 2n {vdd})
ven en 0 pwl(0 {powered*vdd} 1n {powered*vdd} 2n {vdd})

* reset held until the divider's supply header is on and cml2cmos is ready after en, which took 7.6 to
* 16.6 ns over the corners
* a ready after the release delays every fb edge, so that a late one leaves the run without its edges
vrst rst 0 pwl(0 {powered*vdd} 1n {powered*vdd} 2n {vdd} {release} {vdd} {release+50p} 0)

* unit-tail replica for vbn
ibias vcc vbn pwl(0 {powered*100u} 1n 100u)
xqreplica vbn vbn replica 0 npn13G2 Nx=1
xrreplica replica 0 0 rppd w=1e-6 l=8.2e-6 b=0 m=1

* ring-like cml stage, switched by trapezoids with 20% edges through rppd
* the drive is referred to vcc and starts after the ramp, because drive levels fixed to ground put
* the bases above collectors still at 0 V and the transient failed
vlow low vcc pwl(0 {-powered*1.1} 1n -1.1)

* the trapezoids are functions of time and not pulse sources, because ngspice cuts the step tenfold at
* every corner of a pulse, which made a quarter of the time points
.func phase(t) {(t - drive) * fin - floor((t - drive) * fin)}
.func trapezoid(t) {t < drive ? 0 : max(0, min(1, 5 * min(phase(t), 0.7 - phase(t))))}
bsourcep sourcep low v = 0.4 * trapezoid(time)
bsourcen sourcen low v = 0.4 - 0.4 * trapezoid(time)
xrsp sourcep basep 0 rppd w=2e-6 l=2e-6 b=0 m=1
xrsn sourcen basen 0 rppd w=2e-6 l=2e-6 b=0 m=1
xqsp stagen basep stagetail 0 npn13G2 Nx=1
xqsn stagep basen stagetail 0 npn13G2 Nx=1
xrlp vcc stagep 0 rppd w=2e-6 l=5.5e-6 b=0 m=1
xrln vcc stagen 0 rppd w=2e-6 l=5.5e-6 b=0 m=1
xqt1 stagetail vbn et1 0 npn13G2 Nx=1
xre1 et1 0 0 rppd w=1e-6 l=8.2e-6 b=0 m=1
xqt2 stagetail vbn et2 0 npn13G2 Nx=1
xre2 et2 0 0 rppd w=1e-6 l=8.2e-6 b=0 m=1
xqt3 stagetail vbn et3 0 npn13G2 Nx=1
xre3 et3 0 0 rppd w=1e-6 l=8.2e-6 b=0 m=1
xqt4 stagetail vbn et4 0 npn13G2 Nx=1
xre4 et4 0 0 rppd w=1e-6 l=8.2e-6 b=0 m=1
xwsp stagep 0 cparasitic c=12f
xwsn stagen 0 cparasitic c=12f

* divider buffer and divider, fb loaded by a reference receiver input
xbuffer vcc vdd 0 vbn en stagep stagen divp divn div_buffer
xdut vcc vdd 0 vbn en rst divp divn fb divider
xload fbb fb vdd 0 sg13g2_inv_1
xwire fbb 0 cparasitic c=2f

.control
* the step is 50 a cycle and at most 6 ps whatever the input, because the divider's own edges are as fast
* at 1.2 GHz as at 3.8 GHz: steps of 8 ps at tt and of 12.5 ps at ss stopped runs at 1.2 and 1.6 GHz with
* a time step too small (vbn went to NaN in an npn13G2)
* a run stops at the first of six checks 1 ns apart at which the third fb edge is found, and the last check
* is 6 ns after that edge would come with no delay from the release, over the longest delay seen (4.6 ns
* at ss and 4.2 GHz)
* every run ends at one of its checks and is never resumed past the last, because a run that ngspice
* completes after a stop leaves the next runs of the deck without their vectors
* ngspice logs each stop as "Too many iterations without convergence" and "tran simulation interrupted",
* which in these runs means the stop alone
let f = 2.5e9
let time_step = 6p
let time_stop = 25n + 48 / f + 6n
let check = time_stop - 5n
while check < time_stop + 0.5n
  stop when time = $&check
  let check = check + 1n
end
let time_end = time_stop + 20p
tran $&time_step $&time_end
let vmid = v(vdd)[length(v(vdd)) - 1] / 2
set vmid = "$&vmid"
let rise3 = -1
meas tran rise3 when v(fb)=$vmid rise=3 td=25n
let checks_left = 5
while rise3 < 0 and checks_left > 0
  resume
  let checks_left = checks_left - 1
  meas tran rise3 when v(fb)=$vmid rise=3 td=25n
end
delete all

* fb and converter duty at the nominal input
let rise1 = -1
meas tran rise1 when v(fb)=$vmid rise=1 td=25n
if rise1 > 0 and rise3 > rise1
  let fb_mhz = 2 / (rise3 - rise1) / 1e6
else
  let fb_mhz = 0
end
print fb_mhz
let clk_rise = -1
let clk_fall = -1
let clk_next = -1
meas tran clk_rise when v(xdut.clk)=$vmid rise=1 td=27n
meas tran clk_fall when v(xdut.clk)=$vmid fall=1 td=$&clk_rise
meas tran clk_next when v(xdut.clk)=$vmid rise=2 td=27n
if clk_rise > 0 and clk_fall > clk_rise and clk_next > clk_fall
  let clk_duty_pct = 100 * (clk_fall - clk_rise) / (clk_next - clk_rise)
else
  let clk_duty_pct = 0
end
print clk_duty_pct

* largest npn13G2 vce in div_buffer and div2_cml
let vce_max_v = vecmax(v(divn) - v(xbuffer.tail))
let vce = vecmax(v(divp) - v(xbuffer.tail))
let vce_max_v = vce_max_v + (vce gt vce_max_v) * (vce - vce_max_v)
let vce = vecmax(v(xbuffer.tail) - v(xbuffer.te))
let vce_max_v = vce_max_v + (vce gt vce_max_v) * (vce - vce_max_v)
foreach follower ckp ckn
  let vce = vecmax(v(xdut.vccd) - v(xdut.xdiv2.$follower))
  let vce_max_v = vce_max_v + (vce gt vce_max_v) * (vce - vce_max_v)
end
foreach k 1 2 3 4
  let vce = vecmax(v(xdut.xdiv2.cfs$k) - v(xdut.xdiv2.efs$k))
  let vce_max_v = vce_max_v + (vce gt vce_max_v) * (vce - vce_max_v)
  let vce = vecmax(v(xdut.xdiv2.mtail) - v(xdut.xdiv2.et$k))
  let vce_max_v = vce_max_v + (vce gt vce_max_v) * (vce - vce_max_v)
end
foreach k 5 6 7 8
  let vce = vecmax(v(xdut.xdiv2.stail) - v(xdut.xdiv2.et$k))
  let vce_max_v = vce_max_v + (vce gt vce_max_v) * (vce - vce_max_v)
end
foreach pair ta ha
  let vce = vecmax(v(xdut.xdiv2.m$pair) - v(xdut.xdiv2.mtail))
  let vce_max_v = vce_max_v + (vce gt vce_max_v) * (vce - vce_max_v)
  let vce = vecmax(v(xdut.xdiv2.s$pair) - v(xdut.xdiv2.stail))
  let vce_max_v = vce_max_v + (vce gt vce_max_v) * (vce - vce_max_v)
  foreach collector mp mn
    let vce = vecmax(v(xdut.xdiv2.$collector) - v(xdut.xdiv2.m$pair))
    let vce_max_v = vce_max_v + (vce gt vce_max_v) * (vce - vce_max_v)
  end
  foreach collector halfp halfn
    let vce = vecmax(v(xdut.$collector) - v(xdut.xdiv2.s$pair))
    let vce_max_v = vce_max_v + (vce gt vce_max_v) * (vce - vce_max_v)
  end
end
print vce_max_v

* division range: fb period checked against 32 input periods within 0.5%, outward from the nominal input
* until the first failure, so the ends of the two lists (1.2 and 3.8 GHz) bound the figures
* no point above 3.8 GHz is run, because it could not change the verdict of divider_high
set fdiv_max = 0
set fdiv_min = 0
if abs(fb_mhz * 1e6 * 16 / 2.5e9 - 1) < 0.005
  set fdiv_max = 2.5
  set fdiv_min = 2.5
end

* sweep points powered from t = 0
* reset is released 1 ns after the drive starts, and the fb period is already 16 input periods within
* 0.01% from the first edge on at tt
alterparam powered = 1
alterparam drive = 0.5n
set release = 1.5n
alterparam release = $release
foreach direction 1 -1
  if $direction > 0
    set points = ( 3.0 3.5 3.8 )
  else
    set points = ( 2.0 1.6 1.2 )
  end
  set open = $fdiv_max
  foreach fghz $points
    if $open > 0
      let f = $fghz * 1e9
      let time_step = 1 / f / 50
      if time_step > 6p
        let time_step = 6p
      end
      let time_stop = $release + 48 / f + 6n
      alterparam fin = $&f
      reset
      let check = time_stop - 5n
      while check < time_stop + 0.5n
        stop when time = $&check
        let check = check + 1n
      end
      let time_end = time_stop + 20p
      tran $&time_step $&time_end
      let rise3 = -1
      meas tran rise3 when v(fb)=$vmid rise=3 td=$release
      let checks_left = 5
      while rise3 < 0 and checks_left > 0
        resume
        let checks_left = checks_left - 1
        meas tran rise3 when v(fb)=$vmid rise=3 td=$release
      end
      delete all
      let f = $fghz * 1e9
      let rise1 = -1
      meas tran rise1 when v(fb)=$vmid rise=1 td=$release
      let ratio = (rise3 - rise1) * f / 32
      if rise1 > 0 and rise3 > rise1 and abs(ratio - 1) < 0.005
        if $direction > 0
          set fdiv_max = $fghz
        else
          set fdiv_min = $fghz
        end
      else
        set open = 0
      end
    end
  end
end
echo "fdiv_min_ghz = $fdiv_min"
echo "fdiv_max_ghz = $fdiv_max"
.endc
.end
