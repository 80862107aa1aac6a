* ring oscillator with its tuning, phase buffers and divider buffers

.subckt ring vcc vdd vss vbn en band0 band1 band2 band3 vctrl vmid ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 divp divn

xtune vcc vdd vss vbn en band0 band1 band2 band3 vctrl vmid vb_main vb_interp ring_tune
xcore vcc vss vb_main vb_interp s1p s1n s2p s2n s3p s3n s4p s4n ring_core

* routing from the core to the buffer rows
xw1p s1p vss cparasitic c=12f
xw1n s1n vss cparasitic c=12f
xw2p s2p vss cparasitic c=12f
xw2n s2n vss cparasitic c=12f
xw3p s3p vss cparasitic c=12f
xw3n s3n vss cparasitic c=12f
xw4p s4p vss cparasitic c=12f
xw4n s4n vss cparasitic c=12f

* phase k from stage (k mod 4) + 1, crossed from phase 4 on
xph0 vcc vdd vss vbn en s1p s1n ph_p0 ph_n0 phase_buffer
xph1 vcc vdd vss vbn en s2p s2n ph_p1 ph_n1 phase_buffer
xph2 vcc vdd vss vbn en s3p s3n ph_p2 ph_n2 phase_buffer
xph3 vcc vdd vss vbn en s4p s4n ph_p3 ph_n3 phase_buffer
xph4 vcc vdd vss vbn en s1n s1p ph_p4 ph_n4 phase_buffer
xph5 vcc vdd vss vbn en s2n s2p ph_p5 ph_n5 phase_buffer
xph6 vcc vdd vss vbn en s3n s3p ph_p6 ph_n6 phase_buffer
xph7 vcc vdd vss vbn en s4n s4p ph_p7 ph_n7 phase_buffer

* one divider buffer on every stage keeps the stage loads equal
xdiv1 vcc vdd vss vbn en s1p s1n divp divn div_buffer
xdiv2 vcc vdd vss vbn en s2p s2n dummy2p dummy2n div_buffer
xdiv3 vcc vdd vss vbn en s3p s3n dummy3p dummy3n div_buffer
xdiv4 vcc vdd vss vbn en s4p s4n dummy4p dummy4n div_buffer

.ends ring
