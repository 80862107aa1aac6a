* divide by 16 from the ring's divider buffer to fb

.subckt divider vcc vdd vss vbn en rst inp inn fb

* starting guess, as in the ring level
.nodeset v(vccd)={vcc} v(vbd)=0.9

xdiv2 vccd vdd vss vbd en inp inn halfp halfn div2_cml
xwire1 halfp vss cparasitic c=8f
xwire2 halfn vss cparasitic c=8f
xconv vcc vdd vss vbn ready halfp halfn clk cml2cmos
xwire3 clk vss cparasitic c=6f
xtspc vdd vss clk rst fb tspc_div8

xswitch vcc vdd vss vbn en inp inn vccd vbd ready divider_switch
.ends divider

.subckt divider_switch vcc vdd vss vbn en inp inn vccd vbd ready

* supply switch
* in standby div2_cml runs from vccd, which is pulled to vss, so that no npn13G2 collector is left at vcc
* over an off tail
xenb enb en vdd vss sg13g2_inv_1
xupn upb enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1        ; pulls upb to vss in standby, 100 times xupp
xupp upb vss vcc vcc sg13_hv_pmos w=0.3u l=20u ng=1 m=1        ; always on, under 1 uA, as the bias cell's kick
xgup gate upb vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 m=1        ; turns the header off slowly on entry to standby
xgdn enabled en vss vss sg13_hv_nmos w=40u l=0.45u ng=8 m=1    ; pulls the header gate down through xrgate on wake
xhead vccd gate vcc vcc sg13_hv_pmos w=200u l=0.45u ng=8 m=20 ; 1.6 ohm at tt, about 2 mV at the 1.3 mA of div2_cml
xpull vccd gate vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1    ; holds vccd near vss against the header's leakage at 125 C

* turn-on order and slope
* vccd must not rise ahead of vccs, because the followers of div2_cml would then have their collectors at vccd
* and their bases on divp and divn near vss. The gate pull-down therefore passes through xgin and xgip, which
* conduct only once the ring's outputs, and so vccs, have risen.
* xrgate into xcm and the header's gate-drain capacitance sets the slope of vccd, and xgfp takes the gate
* quickly to the header's threshold, as in the ring's switch.
xgin drive inp enabled vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1  ; one on each input, so that both carry the same load
xgip drive inn enabled vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xrgate gate drive vss rppd w=1e-6 l=13e-6 b=0 m=1              ; 3.4 kOhm
xcm gate vccd cap_cmim w=44.7e-6 l=44.7e-6 m=1                 ; 3 pF, vccd rises at 0.08 to 0.16 V/ns
xgfp gate vccd drive vcc sg13_hv_pmos w=10u l=0.45u ng=2 m=1   ; on while the gate is a threshold above vccd

* bias switch
* vbn is opened in standby, so that the power-down switch of div2_cml draws no current from it
xvbn vbd enb vbn vbn sg13_hv_pmos w=200u l=0.45u ng=8 m=1     ; 230 ohm at vbn 0.85 V and 125 C, 1 mV at the 4 uA of base current

* converter enable
* cml2cmos keeps its inputs clamped until the header is on, because the supply ramp of div2_cml, coupled
* through its input capacitors, would otherwise lift its sg13_lv gates above vdd on wake.
* The slow header gate takes too long to fall below a fixed threshold, so a replica of the header is compared
* with a weak sink instead, and mark rises once the header could carry more than twice the load of div2_cml.
xrep mark gate vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 m=1     ; 1/4000 of the header
xsink mark vdd vss vss sg13_hv_nmos w=0.5u l=10u ng=1 m=1     ; 0.78 uA, a header current of 3.1 mA
xmkp markb mark vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xmkn markb mark vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xrdn sense markb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1   ; holds sense low until mark rises
xrup sense vss vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 m=1      ; weak pull-up to vdd, a few uA in standby only
xrbuf1 senseb sense vdd vss sg13g2_inv_1
xrbuf2 ready senseb vdd vss sg13g2_inv_1
.ends divider_switch
