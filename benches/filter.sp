loop filter: capacitance at 1 kHz, where C1 and C2 set the loop's zero and phase margin

* a current of 1 A ac into vctrl, so that the voltage is the filter's impedance
xfilter vctrl 0 loop_filter
ifilter 0 vctrl dc 0 ac 1
* dc path for the operating point only, 1e12 ohm
rdc vctrl 0 1e12

.control
ac lin 1 1k 1k
let capacitance_pf = 1e12 * imag(1 / v(vctrl)) / (2 * pi * 1e3)
print capacitance_pf
.endc
