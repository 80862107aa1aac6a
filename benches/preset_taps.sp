filter preset: lowest and highest tap at the mux output
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.option method=trap

vcc vcc 0 pwl(0 0 10n {vcc})
vdd vdd 0 pwl(0 0 10n {vdd})

* code 0 and code 15, each on its own bias
* a short hold, as the sequencer gives at start-up; without it the taps still moved by 1.7 mV between 2.5 and 3 us
vhold hold 0 pwl(0 0 1.5u 0 1.52u {vdd} 2.5u {vdd} 2.52u 0)
xbiaslow vcc vdd 0 vdd vbnlow icp_reflow icmp_reflow bias
vicplow vdd icp_reflow 0
xlow vdd 0 icmp_reflow hold 0 0 0 0 vctrllow vmidlow cmplow filter_preset
xfilterlow vctrllow 0 loop_filter

xbiashigh vcc vdd 0 vdd vbnhigh icp_refhigh icmp_refhigh bias
vicphigh vdd icp_refhigh 0
xhigh vdd 0 icmp_refhigh hold vdd vdd vdd vdd vctrlhigh vmidhigh cmphigh filter_preset
xfilterhigh vctrlhigh 0 loop_filter

.control
tran 1n 3.45u uic
meas tran tap_low_v find v(xlow.sel) at=3.45u
meas tran tap_high_v find v(xhigh.sel) at=3.45u
meas tran low_before find v(xlow.sel) at=3.2u
meas tran high_before find v(xhigh.sel) at=3.2u
let tap_drift_mv = 1000*max(abs(tap_low_v - low_before), abs(tap_high_v - high_before))
print tap_low_v tap_high_v tap_drift_mv
.endc
.end
