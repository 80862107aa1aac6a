* ring oscillator with its tuning, phase buffers and divider buffers

.subckt ring vcc vdd vss vbn en locked band0 band1 band2 band3 vctrl vmid ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 divp divn

* starting guess
* the switched supply and bias line start Newton at their operating values, because from 0 V the first
* iterate of a ring deck fails on some mismatch samples; a guess only, so it holds nothing in standby
.nodeset v(vccs)={vcc} v(vbr)=0.9

* ring_tune stays on vcc and vbn, because its filters must stay charged in standby and its tails must carry
* current before vccs rises
xtune vcc vdd vss vbn en locked band0 band1 band2 band3 vctrl vmid vb_main vb_interp ring_tune
xcore vccs vss vb_main vb_interp s1p s1n s2p s2n s3p s3n s4p s4n ring_core

* routing from the core to the buffer rows, estimated for the four-times core and 16-device buffer pairs
xw1p s1p vss cparasitic c=20f
xw1n s1n vss cparasitic c=20f
xw2p s2p vss cparasitic c=20f
xw2n s2n vss cparasitic c=20f
xw3p s3p vss cparasitic c=20f
xw3n s3n vss cparasitic c=20f
xw4p s4p vss cparasitic c=20f
xw4n s4n vss cparasitic c=20f

* phase k from stage (k mod 4) + 1, crossed from phase 4 on
xph0 vccs vdd vss vbr en s1p s1n ph_p0 ph_n0 phase_buffer
xph1 vccs vdd vss vbr en s2p s2n ph_p1 ph_n1 phase_buffer
xph2 vccs vdd vss vbr en s3p s3n ph_p2 ph_n2 phase_buffer
xph3 vccs vdd vss vbr en s4p s4n ph_p3 ph_n3 phase_buffer
xph4 vccs vdd vss vbr en s1n s1p ph_p4 ph_n4 phase_buffer
xph5 vccs vdd vss vbr en s2n s2p ph_p5 ph_n5 phase_buffer
xph6 vccs vdd vss vbr en s3n s3p ph_p6 ph_n6 phase_buffer
xph7 vccs vdd vss vbr en s4n s4p ph_p7 ph_n7 phase_buffer

* one divider buffer on every stage keeps the stage loads equal
xdiv1 vccs vdd vss vbr en s1p s1n divp divn div_buffer
xdiv2 vccs vdd vss vbr en s2p s2n dummy2p dummy2n div_buffer
xdiv3 vccs vdd vss vbr en s3p s3n dummy3p dummy3n div_buffer
xdiv4 vccs vdd vss vbr en s4p s4n dummy4p dummy4n div_buffer

xswitch vcc vdd vss vbn en vccs vbr ring_switch
.ends ring

.subckt ring_switch vcc vdd vss vbn en vccs vbr

* supply switch
* in standby the whole level runs from vccs, which is pulled to vss, so that no npn13G2 collector is left
* at vcc over an off tail
xenb enb en vdd vss sg13g2_inv_1
xupn upb enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1        ; pulls upb to vss in standby, 100 times xupp
xupp upb vss vcc vcc sg13_hv_pmos w=0.3u l=20u ng=1 m=1        ; always on, under 1 uA, as the bias cell's kick
xgup gate upb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 m=1        ; turns the header off slowly on entry to standby
xgdn drive en vss vss sg13_hv_nmos w=40u l=0.45u ng=8 m=1      ; pulls the header gate down through xrgate on wake
xhead vccs gate vcc vcc sg13_hv_pmos w=1000u l=0.45u ng=40 m=20 ; 0.33 ohm, drops 4.4 mV at tt, 7.2 mV at ss and 125 C
xpull vccs gate vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1    ; holds vccs near vss against the header's leakage at 125 C

* turn-on slope
* ring_tune brings vb_interp up several ns after vccs, and a core tail without current under collectors at vccs
* exceeds 1.6 V of Vce once vccs passes about 2.3 V, so vccs must rise slowly (1.5 to 2.3 V in 7 to 22 ns over the
* corners). xrgate into the gate-drain capacitors sets that slope. rhigh falls with temperature, which holds the
* slope down at -40 C, where ring_tune's PTAT currents are lowest, and shortens the wake at 125 C.
* xgfp takes the gate quickly to the header's threshold and lets go once vccs is within a threshold of the gate.
xrgate gate drive vss rhigh w=2e-6 l=2.4e-6 b=0 m=1            ; 2.1 kOhm at -40 C, 1.8 at 27 C, 1.4 at 125 C
xcm1 gate vccs cap_cmim w=57.7e-6 l=57.7e-6 m=1                ; 5 pF each, 10 pF with xcm2
xcm2 gate vccs cap_cmim w=57.7e-6 l=57.7e-6 m=1
xgfp gate vccs drive vcc sg13_hv_pmos w=10u l=0.45u ng=2 m=1   ; on while the gate is a threshold above vccs

* bias switch
* vbn is opened in standby, so that the power-down switches of the cells draw no current from it
xvbn vbr enb vbn vbn sg13_hv_pmos w=1000u l=0.45u ng=40 m=1   ; drops 0.3 mV at tt, 1.1 mV at ss and 125 C
.ends ring_switch
