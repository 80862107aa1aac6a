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

xswitch vcc vdd vss vbn en vccd vbd ready divider_switch
.ends divider

.subckt divider_switch vcc vdd vss vbn en vccd vbd ready

* supply switch
* in standby div2_cml runs from vccd, which is pulled to vss, so that no npn13G2 collector is left at vcc
* over an off tail
xenb enb en vdd vss sg13g2_inv_1
xupn upb enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1        ; pulls upb to vss in standby, 100 times xupp
xupp upb vss vcc vcc sg13_hv_pmos w=0.3u l=20u ng=1 m=1        ; always on, under 1 uA, as the bias cell's kick
xgup gate upb vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 m=1        ; turns the header off slowly on entry to standby
xgdn gate en vss vss sg13_hv_nmos w=40u l=0.45u ng=8 m=1       ; turns the header on as fast as the ring's on wake
xhead vccd gate vcc vcc sg13_hv_pmos w=200u l=0.45u ng=8 m=20 ; 1.6 ohm at tt, about 2 mV at the 1.3 mA of div2_cml
xpull vccd gate vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1    ; holds vccd near vss against the header's leakage at 125 C

* bias switch
* vbn is opened in standby, so that the power-down switch of div2_cml draws no current from it
xvbn vbd enb vbn vbn sg13_hv_pmos w=200u l=0.45u ng=8 m=1     ; 230 ohm at vbn 0.85 V and 125 C, 1 mV at the 4 uA of base current

* converter enable
* cml2cmos keeps its inputs clamped until the header gate is low, because the supply step of div2_cml,
* coupled through its input capacitors, would otherwise lift its sg13_lv gates above vdd on wake
xrdn sense gate vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1    ; holds sense low while the header gate is above 0.7 V
xrup sense vss vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 m=1      ; weak pull-up to vdd, a few uA in standby only
xrbuf1 senseb sense vdd vss sg13g2_inv_1
xrbuf2 ready senseb vdd vss sg13g2_inv_1
.ends divider_switch
