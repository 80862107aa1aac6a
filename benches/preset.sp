filter preset: ladder taps, hold settling, injection, comparator offset and delay
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ

* vdd and vcc come from the corner, and the comparator drive follows the design taps
.param first=0.428 step={0.338/15}
.option method=trap

vcc vcc 0 pwl(0 0 10n {vcc})
vdd vdd 0 pwl(0 0 10n {vdd})

* hold side: bias, preset and the loop filter
xbiasa vcc vdd 0 vdd vbna icp_refa icmp_refa bias
vicpa vdd icp_refa 0
xpreseta vdd 0 icmp_refa holda pa0 pa1 pa2 pa3 vctrla vmida cmpa filter_preset
xfilter vctrla 0 loop_filter

* hold from 0 V at code 15, then codes 14, 0 and 8, release, then code 15 behind the open gate
vholda holda 0 pwl(0 0 2u 0 2.02u {vdd} 10.5u {vdd} 10.52u 0)
va0 pa0 0 pwl(0 {vdd} 5u {vdd} 5.02u 0 11u 0 11.02u {vdd})
va1 pa1 0 pwl(0 {vdd} 6u {vdd} 6.02u 0 11u 0 11.02u {vdd})
va2 pa2 0 pwl(0 {vdd} 6u {vdd} 6.02u 0 11u 0 11.02u {vdd})
va3 pa3 0 pwl(0 {vdd} 6u {vdd} 6.02u 0 7.5u 0 7.52u {vdd})

* comparator side: vctrl swept around every tap
xbiasb vcc vdd 0 vdd vbnb icp_refb icmp_refb bias
vicpb vdd icp_refb 0
xpresetb vdd 0 icmp_refb holdb pb0 pb1 pb2 pb3 vctrlb vmidb cmpb filter_preset
cmpload cmpb 0 5f

* a short hold charges the vmid filter before the sweep, as the sequencer's hold does at start-up
vholdb holdb 0 pwl(0 0 1.5u 0 1.52u {vdd} 2.5u {vdd} 2.52u 0)

* supply side: its own 1.2 V domain stepped by 30 mV with the hold gate closed, then rippled at the loop
* bandwidth with the gate open
xbiasc vcc vddc 0 vddc vbnc icp_refc icmp_refc bias
vicpc vddc icp_refc 0
xpresetc vddc 0 icmp_refc holdc pc 0 pc 0 vctrlc vmidc cmpc filter_preset
xfilterc vctrlc 0 loop_filter
vripple vddc vddcdc 0 sin(0 10m 5.2meg 13u)
vddc vddcdc 0 pwl(0 0 10n {vdd} 6u {vdd} 6.02u {vdd+0.03} 11u {vdd+0.03} 11.02u {vdd})
vholdc holdc 0 pwl(0 0 2u 0 2.02u {vdd} 12u {vdd} 12.02u 0)
vpc pc 0 {vdd}

vb0 pb0 0 pwl(0 0 3.98u 0 4u {vdd} 4.98u {vdd} 5u 0 5.98u 0 6u {vdd} 6.98u {vdd} 7u 0 7.98u 0 8u {vdd} 8.98u {vdd} 9u 0 9.98u 0 10u {vdd} 10.98u {vdd} 11u 0 11.98u 0 12u {vdd} 12.98u {vdd} 13u 0 13.98u 0 14u {vdd} 14.98u {vdd} 15u 0 15.98u 0 16u {vdd} 16.98u {vdd} 17u 0 17.98u 0 18u {vdd} 18.98u {vdd} 19u 0 20.98u 0 21u {vdd})
vb1 pb1 0 pwl(0 0 4.98u 0 5u {vdd} 6.98u {vdd} 7u 0 8.98u 0 9u {vdd} 10.98u {vdd} 11u 0 12.98u 0 13u {vdd} 14.98u {vdd} 15u 0 16.98u 0 17u {vdd} 18.98u {vdd} 19u 0 20.98u 0 21u {vdd})
vb2 pb2 0 pwl(0 0 6.98u 0 7u {vdd} 10.98u {vdd} 11u 0 14.98u 0 15u {vdd} 18.98u {vdd} 19u 0 20.98u 0 21u {vdd})
vb3 pb3 0 pwl(0 0 10.98u 0 11u {vdd} 18.98u {vdd} 19u 0 19.98u 0 20u {vdd})
vdrive vctrlb 0 pwl(0 {first-0.02} 3.05u {first+(0)*step-0.02} 3.45u {first+(0)*step+0.02} 3.5u {first+(0)*step+0.02} 3.9u {first+(0)*step-0.02} 4.05u {first+(1)*step-0.02} 4.45u {first+(1)*step+0.02} 4.5u {first+(1)*step+0.02} 4.9u {first+(1)*step-0.02} 5.05u {first+(2)*step-0.02} 5.45u {first+(2)*step+0.02} 5.5u {first+(2)*step+0.02} 5.9u {first+(2)*step-0.02} 6.05u {first+(3)*step-0.02} 6.45u {first+(3)*step+0.02} 6.5u {first+(3)*step+0.02} 6.9u {first+(3)*step-0.02} 7.05u {first+(4)*step-0.02} 7.45u {first+(4)*step+0.02} 7.5u {first+(4)*step+0.02} 7.9u {first+(4)*step-0.02} 8.05u {first+(5)*step-0.02} 8.45u {first+(5)*step+0.02} 8.5u {first+(5)*step+0.02} 8.9u {first+(5)*step-0.02} 9.05u {first+(6)*step-0.02} 9.45u {first+(6)*step+0.02} 9.5u {first+(6)*step+0.02} 9.9u {first+(6)*step-0.02} 10.05u {first+(7)*step-0.02} 10.45u {first+(7)*step+0.02} 10.5u {first+(7)*step+0.02} 10.9u {first+(7)*step-0.02} 11.05u {first+(8)*step-0.02} 11.45u {first+(8)*step+0.02} 11.5u {first+(8)*step+0.02} 11.9u {first+(8)*step-0.02} 12.05u {first+(9)*step-0.02} 12.45u {first+(9)*step+0.02} 12.5u {first+(9)*step+0.02} 12.9u {first+(9)*step-0.02} 13.05u {first+(10)*step-0.02} 13.45u {first+(10)*step+0.02} 13.5u {first+(10)*step+0.02} 13.9u {first+(10)*step-0.02} 14.05u {first+(11)*step-0.02} 14.45u {first+(11)*step+0.02} 14.5u {first+(11)*step+0.02} 14.9u {first+(11)*step-0.02} 15.05u {first+(12)*step-0.02} 15.45u {first+(12)*step+0.02} 15.5u {first+(12)*step+0.02} 15.9u {first+(12)*step-0.02} 16.05u {first+(13)*step-0.02} 16.45u {first+(13)*step+0.02} 16.5u {first+(13)*step+0.02} 16.9u {first+(13)*step-0.02} 17.05u {first+(14)*step-0.02} 17.45u {first+(14)*step+0.02} 17.5u {first+(14)*step+0.02} 17.9u {first+(14)*step-0.02} 18.05u {first+(15)*step-0.02} 18.45u {first+(15)*step+0.02} 18.5u {first+(15)*step+0.02} 18.9u {first+(15)*step-0.02} 19.05u {first+(0)*step-0.015} 19.3u {first+(0)*step-0.015} 19.301u {first+(0)*step+0.015} 19.7u {first+(0)*step+0.015} 19.701u {first+(0)*step-0.015} 19.99u {first+(0)*step-0.015} 20.05u {first+(8)*step-0.015} 20.3u {first+(8)*step-0.015} 20.301u {first+(8)*step+0.015} 20.7u {first+(8)*step+0.015} 20.701u {first+(8)*step-0.015} 20.99u {first+(8)*step-0.015} 21.05u {first+(15)*step-0.015} 21.3u {first+(15)*step-0.015} 21.301u {first+(15)*step+0.015} 21.7u {first+(15)*step+0.015} 21.701u {first+(15)*step-0.015} 21.99u {first+(15)*step-0.015})

.control
tran 1n 22u uic
meas tran supply find v(vdd) at=1u
let half = 0.5*supply

* ladder taps and comparator trip points
meas tran tap0 find v(xpresetb.sel) at=3.45u
meas tran up0 find v(vctrlb) when v(cmpb)=$&half rise=1 from=3.05u to=3.47u
meas tran down0 find v(vctrlb) when v(cmpb)=$&half fall=1 from=3.5u to=3.92u
meas tran tap1 find v(xpresetb.sel) at=4.45u
meas tran up1 find v(vctrlb) when v(cmpb)=$&half rise=1 from=4.05u to=4.47u
meas tran down1 find v(vctrlb) when v(cmpb)=$&half fall=1 from=4.5u to=4.92u
meas tran tap2 find v(xpresetb.sel) at=5.45u
meas tran up2 find v(vctrlb) when v(cmpb)=$&half rise=1 from=5.05u to=5.47u
meas tran down2 find v(vctrlb) when v(cmpb)=$&half fall=1 from=5.5u to=5.92u
meas tran tap3 find v(xpresetb.sel) at=6.45u
meas tran up3 find v(vctrlb) when v(cmpb)=$&half rise=1 from=6.05u to=6.47u
meas tran down3 find v(vctrlb) when v(cmpb)=$&half fall=1 from=6.5u to=6.92u
meas tran tap4 find v(xpresetb.sel) at=7.45u
meas tran up4 find v(vctrlb) when v(cmpb)=$&half rise=1 from=7.05u to=7.47u
meas tran down4 find v(vctrlb) when v(cmpb)=$&half fall=1 from=7.5u to=7.92u
meas tran tap5 find v(xpresetb.sel) at=8.45u
meas tran up5 find v(vctrlb) when v(cmpb)=$&half rise=1 from=8.05u to=8.47u
meas tran down5 find v(vctrlb) when v(cmpb)=$&half fall=1 from=8.5u to=8.92u
meas tran tap6 find v(xpresetb.sel) at=9.45u
meas tran up6 find v(vctrlb) when v(cmpb)=$&half rise=1 from=9.05u to=9.47u
meas tran down6 find v(vctrlb) when v(cmpb)=$&half fall=1 from=9.5u to=9.92u
meas tran tap7 find v(xpresetb.sel) at=10.45u
meas tran up7 find v(vctrlb) when v(cmpb)=$&half rise=1 from=10.05u to=10.47u
meas tran down7 find v(vctrlb) when v(cmpb)=$&half fall=1 from=10.5u to=10.92u
meas tran tap8 find v(xpresetb.sel) at=11.45u
meas tran up8 find v(vctrlb) when v(cmpb)=$&half rise=1 from=11.05u to=11.47u
meas tran down8 find v(vctrlb) when v(cmpb)=$&half fall=1 from=11.5u to=11.92u
meas tran tap9 find v(xpresetb.sel) at=12.45u
meas tran up9 find v(vctrlb) when v(cmpb)=$&half rise=1 from=12.05u to=12.47u
meas tran down9 find v(vctrlb) when v(cmpb)=$&half fall=1 from=12.5u to=12.92u
meas tran tap10 find v(xpresetb.sel) at=13.45u
meas tran up10 find v(vctrlb) when v(cmpb)=$&half rise=1 from=13.05u to=13.47u
meas tran down10 find v(vctrlb) when v(cmpb)=$&half fall=1 from=13.5u to=13.92u
meas tran tap11 find v(xpresetb.sel) at=14.45u
meas tran up11 find v(vctrlb) when v(cmpb)=$&half rise=1 from=14.05u to=14.47u
meas tran down11 find v(vctrlb) when v(cmpb)=$&half fall=1 from=14.5u to=14.92u
meas tran tap12 find v(xpresetb.sel) at=15.45u
meas tran up12 find v(vctrlb) when v(cmpb)=$&half rise=1 from=15.05u to=15.47u
meas tran down12 find v(vctrlb) when v(cmpb)=$&half fall=1 from=15.5u to=15.92u
meas tran tap13 find v(xpresetb.sel) at=16.45u
meas tran up13 find v(vctrlb) when v(cmpb)=$&half rise=1 from=16.05u to=16.47u
meas tran down13 find v(vctrlb) when v(cmpb)=$&half fall=1 from=16.5u to=16.92u
meas tran tap14 find v(xpresetb.sel) at=17.45u
meas tran up14 find v(vctrlb) when v(cmpb)=$&half rise=1 from=17.05u to=17.47u
meas tran down14 find v(vctrlb) when v(cmpb)=$&half fall=1 from=17.5u to=17.92u
meas tran tap15 find v(xpresetb.sel) at=18.45u
meas tran up15 find v(vctrlb) when v(cmpb)=$&half rise=1 from=18.05u to=18.47u
meas tran down15 find v(vctrlb) when v(cmpb)=$&half fall=1 from=18.5u to=18.92u
let taps = vector(16)
let offsets = vector(16)
let widths = vector(16)
let taps[0] = tap0
let offsets[0] = (up0 + down0)/2 - tap0
let widths[0] = up0 - down0
let taps[1] = tap1
let offsets[1] = (up1 + down1)/2 - tap1
let widths[1] = up1 - down1
let taps[2] = tap2
let offsets[2] = (up2 + down2)/2 - tap2
let widths[2] = up2 - down2
let taps[3] = tap3
let offsets[3] = (up3 + down3)/2 - tap3
let widths[3] = up3 - down3
let taps[4] = tap4
let offsets[4] = (up4 + down4)/2 - tap4
let widths[4] = up4 - down4
let taps[5] = tap5
let offsets[5] = (up5 + down5)/2 - tap5
let widths[5] = up5 - down5
let taps[6] = tap6
let offsets[6] = (up6 + down6)/2 - tap6
let widths[6] = up6 - down6
let taps[7] = tap7
let offsets[7] = (up7 + down7)/2 - tap7
let widths[7] = up7 - down7
let taps[8] = tap8
let offsets[8] = (up8 + down8)/2 - tap8
let widths[8] = up8 - down8
let taps[9] = tap9
let offsets[9] = (up9 + down9)/2 - tap9
let widths[9] = up9 - down9
let taps[10] = tap10
let offsets[10] = (up10 + down10)/2 - tap10
let widths[10] = up10 - down10
let taps[11] = tap11
let offsets[11] = (up11 + down11)/2 - tap11
let widths[11] = up11 - down11
let taps[12] = tap12
let offsets[12] = (up12 + down12)/2 - tap12
let widths[12] = up12 - down12
let taps[13] = tap13
let offsets[13] = (up13 + down13)/2 - tap13
let widths[13] = up13 - down13
let taps[14] = tap14
let offsets[14] = (up14 + down14)/2 - tap14
let widths[14] = up14 - down14
let taps[15] = tap15
let offsets[15] = (up15 + down15)/2 - tap15
let widths[15] = up15 - down15
let steps = vector(15)
let steps[0] = taps[1] - taps[0]
let steps[1] = taps[2] - taps[1]
let steps[2] = taps[3] - taps[2]
let steps[3] = taps[4] - taps[3]
let steps[4] = taps[5] - taps[4]
let steps[5] = taps[6] - taps[5]
let steps[6] = taps[7] - taps[6]
let steps[7] = taps[8] - taps[7]
let steps[8] = taps[9] - taps[8]
let steps[9] = taps[10] - taps[9]
let steps[10] = taps[11] - taps[10]
let steps[11] = taps[12] - taps[11]
let steps[12] = taps[13] - taps[12]
let steps[13] = taps[14] - taps[13]
let steps[14] = taps[15] - taps[14]
let tap_low_v = vecmin(taps)
let tap_high_v = vecmax(taps)
let step_min_mv = 1000*vecmin(steps)
let step_max_mv = 1000*vecmax(steps)
meas tran vmid_v find v(vmidc) at=5.9u
meas tran vmid_high find v(vmidc) at=10.9u
let vmid_supply_mv_per_v = 1000*(vmid_high - vmid_v)/0.03
let offset_max_mv = 1000*vecmax(abs(offsets))
let trip_width_max_mv = 1000*vecmax(widths)
print tap_low_v tap_high_v step_min_mv step_max_mv vmid_v offset_max_mv trip_width_max_mv
print vmid_supply_mv_per_v

* comparator delay for steps 15 mV either side of the design tap
meas tran rise0 trig v(vctrlb) val=$&tap0 rise=1 td=19.2u targ v(cmpb) val=$&half rise=1 td=19.2u
meas tran fall0 trig v(vctrlb) val=$&tap0 fall=1 td=19.6u targ v(cmpb) val=$&half fall=1 td=19.6u
meas tran rise8 trig v(vctrlb) val=$&tap8 rise=1 td=20.2u targ v(cmpb) val=$&half rise=1 td=20.2u
meas tran fall8 trig v(vctrlb) val=$&tap8 fall=1 td=20.6u targ v(cmpb) val=$&half fall=1 td=20.6u
meas tran rise15 trig v(vctrlb) val=$&tap15 rise=1 td=21.2u targ v(cmpb) val=$&half rise=1 td=21.2u
meas tran fall15 trig v(vctrlb) val=$&tap15 fall=1 td=21.6u targ v(cmpb) val=$&half fall=1 td=21.6u
let delays = vector(6)
let delays[0] = rise0
let delays[1] = fall0
let delays[2] = rise8
let delays[3] = fall8
let delays[4] = rise15
let delays[5] = fall15
let delay_max_ns = 1e9*vecmax(delays)
print delay_max_ns

* hold settling to 1 mV, hold error, injection and leakage
meas tran final15 find v(vctrla) at=4.95u
meas tran target15 find v(xpreseta.sel) at=4.95u
meas tran final14 find v(vctrla) at=5.95u
meas tran final0 find v(vctrla) at=7.45u
meas tran target0 find v(xpreseta.sel) at=7.45u
meas tran final8 find v(vctrla) at=10.45u
meas tran target8 find v(xpreseta.sel) at=10.45u
meas tran peak15 max v(vctrla) from=2u to=4.95u
let limit15 = final15 - 1m
let limit14 = final14 + 1m
let limit0 = final0 + 1m
meas tran reach15 when v(vctrla)=$&limit15 rise=1 td=2.02u
meas tran early15 find v(vctrla) at=2.52u
meas tran earlyzero15 find v(xfilter.zero) at=2.52u
meas tran early14 find v(vctrla) at=5.52u
meas tran early0 find v(vctrla) at=6.52u
meas tran reach14 when v(vctrla)=$&limit14 fall=1 td=5.02u
meas tran reach0 when v(vctrla)=$&limit0 fall=1 td=6.02u
let settle_from_zero_us = 1e6*(reach15 - 2.02u)
let error_from_zero_0u5_mv = 1000*(final15 - early15)
let zero_node_error_0u5_mv = 1000*(final15 - earlyzero15)
let error_one_tap_0u5_mv = 1000*(early14 - final14)
let error_full_range_0u5_mv = 1000*(early0 - final0)
let settle_one_tap_us = 1e6*(reach14 - 5.02u)
let settle_full_range_us = 1e6*(reach0 - 6.02u)
let hold_overshoot_mv = 1000*(peak15 - final15)
let errors = vector(3)
let errors[0] = final15 - target15
let errors[1] = final0 - target0
let errors[2] = final8 - target8
let hold_error_mv = 1000*vecmax(abs(errors))
meas tran released find v(vctrla) at=10.95u
let injection_mv = 1000*(released - final8)
meas tran drift_start find v(vctrla) at=12u
meas tran drift_end find v(vctrla) at=21.99u
let leak_mv_per_us = 1000*(drift_end - drift_start)/(21.99 - 12)
print settle_from_zero_us settle_one_tap_us settle_full_range_us
print error_from_zero_0u5_mv zero_node_error_0u5_mv error_one_tap_0u5_mv error_full_range_0u5_mv
print hold_overshoot_mv hold_error_mv injection_mv leak_mv_per_us

* ripple at vmid against the supply's, over 31 whole cycles with the mean and any slope taken out first
linearize v(vddc) v(vmidc)
let window = (time ge 16u)*(time le 21.9615u)
let share = mean(window)
let tmean = mean(window*time)/share
let tvar = mean(window*(time - tmean)^2)/share
let omega = 2*pi*5.2e6
let vin = v(vddc) - mean(window*v(vddc))/share
let vin = window*(vin - (mean(window*(time - tmean)*vin)/share/tvar)*(time - tmean))
let vout = v(vmidc) - mean(window*v(vmidc))/share
let vout = window*(vout - (mean(window*(time - tmean)*vout)/share/tvar)*(time - tmean))
let ripple_in = 2*sqrt((mean(vin*sin(omega*time))/share)^2 + (mean(vin*cos(omega*time))/share)^2)
let ripple_out = 2*sqrt((mean(vout*sin(omega*time))/share)^2 + (mean(vout*cos(omega*time))/share)^2)
let vmid_ripple_db = 20*log10(ripple_out/ripple_in)
print ripple_in ripple_out vmid_ripple_db
.endc
.end
