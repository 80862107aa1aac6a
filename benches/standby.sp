standby: ring and divider levels with the bias on and ring_en low, largest npn13G2 vce and largest sg13_lv gate above vdd
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/ring.spice
.include ../spice/divider.spice

* gear and the tighter reltol keep the bias start-up off the VBIC junctions' runaway at 125 C, as in the
* power-up bench
.option method=gear reltol=1e-4

* supplies and controls ramp from zero, because a direct operating point of the whole deck fails at some
* corners and temperatures
.param ramp=100n
vvcc vcc 0 pwl(0 0 {ramp} {vcc})
vvdd vdd 0 pwl(0 0 {ramp} {vdd})

* bias on, ring and dividers in standby with the divider reset held
vbias_en bias_en 0 pwl(0 0 {ramp} {vdd})
vring_en ring_en 0 0
vdiv_rst div_rst 0 pwl(0 0 {ramp} {vdd})

xbias vcc vdd 0 bias_en vbn_out icp_ref icmp_ref bias
vvbn vbn_out vbn 0
vicp vdd icp_ref 0
vicmp vdd icmp_ref 0

* stored band code 15, the one that leaves the most DAC switches on, and locked low as in standby
vband0 band0 0 pwl(0 0 {ramp} {vdd})
vband1 band1 0 pwl(0 0 {ramp} {vdd})
vband2 band2 0 pwl(0 0 {ramp} {vdd})
vband3 band3 0 pwl(0 0 {ramp} {vdd})
vlocked locked 0 0

* vctrl held at a preset tap, vmid from an rppd divider of vdd
vtap tap 0 pwl(0 0 {ramp} 0.6)
xrtap tap vctrl 0 rppd w=2e-6 l=61e-6 b=0 m=1
xrmidh vdd vmid 0 rppd w=1e-6 l=46e-6 b=0 m=1
xrmidl vmid 0 0 rppd w=1e-6 l=46e-6 b=0 m=1

xring vcc vdd 0 vbn ring_en locked band0 band1 band2 band3 vctrl vmid
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 divp divn ring
xdivider vcc vdd 0 vbn ring_en div_rst divp divn fb divider
xfb_load fb_buffered fb vdd 0 sg13g2_inv_1

.control
* the bias settles within about 0.2 us of the ramp and the header gates within about 2 us; the end of the
* run is the standby state
tran 5n 5u
let last = length(time) - 1
let vbn_end = v(vbn)[last]
let vbn_good = (vbn_end gt 0.3) & (vbn_end lt 2)

* collector-emitter voltage of every npn13G2 of the two levels
let vce = v(vdd) * 0 - 1
* xring.xtune
let vce = max(vce, v(xring.xtune.pb) - v(xring.xtune.eu))
let vce = max(vce, v(xring.vb_main) - v(xring.xtune.erm))
let vce = max(vce, v(xring.vb_interp) - v(xring.xtune.eri))
* xring.xcore
let vce = max(vce, v(xring.s1n) - v(xring.xcore.em1))
let vce = max(vce, v(xring.s1p) - v(xring.xcore.em1))
let vce = max(vce, v(xring.s1n) - v(xring.xcore.ei1))
let vce = max(vce, v(xring.s1p) - v(xring.xcore.ei1))
let vce = max(vce, v(xring.xcore.em1) - v(xring.xcore.rm1))
let vce = max(vce, v(xring.xcore.ei1) - v(xring.xcore.ri1))
let vce = max(vce, v(xring.s2n) - v(xring.xcore.em2))
let vce = max(vce, v(xring.s2p) - v(xring.xcore.em2))
let vce = max(vce, v(xring.s2n) - v(xring.xcore.ei2))
let vce = max(vce, v(xring.s2p) - v(xring.xcore.ei2))
let vce = max(vce, v(xring.xcore.em2) - v(xring.xcore.rm2))
let vce = max(vce, v(xring.xcore.ei2) - v(xring.xcore.ri2))
let vce = max(vce, v(xring.s3n) - v(xring.xcore.em3))
let vce = max(vce, v(xring.s3p) - v(xring.xcore.em3))
let vce = max(vce, v(xring.s3n) - v(xring.xcore.ei3))
let vce = max(vce, v(xring.s3p) - v(xring.xcore.ei3))
let vce = max(vce, v(xring.xcore.em3) - v(xring.xcore.rm3))
let vce = max(vce, v(xring.xcore.ei3) - v(xring.xcore.ri3))
let vce = max(vce, v(xring.s4n) - v(xring.xcore.em4))
let vce = max(vce, v(xring.s4p) - v(xring.xcore.em4))
let vce = max(vce, v(xring.s4n) - v(xring.xcore.ei4))
let vce = max(vce, v(xring.s4p) - v(xring.xcore.ei4))
let vce = max(vce, v(xring.xcore.em4) - v(xring.xcore.rm4))
let vce = max(vce, v(xring.xcore.ei4) - v(xring.xcore.ri4))
* xring.xph0
let vce = max(vce, v(ph_n0) - v(xring.xph0.tail))
let vce = max(vce, v(ph_p0) - v(xring.xph0.tail))
let vce = max(vce, v(xring.xph0.tail) - v(xring.xph0.te))
* xring.xph1
let vce = max(vce, v(ph_n1) - v(xring.xph1.tail))
let vce = max(vce, v(ph_p1) - v(xring.xph1.tail))
let vce = max(vce, v(xring.xph1.tail) - v(xring.xph1.te))
* xring.xph2
let vce = max(vce, v(ph_n2) - v(xring.xph2.tail))
let vce = max(vce, v(ph_p2) - v(xring.xph2.tail))
let vce = max(vce, v(xring.xph2.tail) - v(xring.xph2.te))
* xring.xph3
let vce = max(vce, v(ph_n3) - v(xring.xph3.tail))
let vce = max(vce, v(ph_p3) - v(xring.xph3.tail))
let vce = max(vce, v(xring.xph3.tail) - v(xring.xph3.te))
* xring.xph4
let vce = max(vce, v(ph_n4) - v(xring.xph4.tail))
let vce = max(vce, v(ph_p4) - v(xring.xph4.tail))
let vce = max(vce, v(xring.xph4.tail) - v(xring.xph4.te))
* xring.xph5
let vce = max(vce, v(ph_n5) - v(xring.xph5.tail))
let vce = max(vce, v(ph_p5) - v(xring.xph5.tail))
let vce = max(vce, v(xring.xph5.tail) - v(xring.xph5.te))
* xring.xph6
let vce = max(vce, v(ph_n6) - v(xring.xph6.tail))
let vce = max(vce, v(ph_p6) - v(xring.xph6.tail))
let vce = max(vce, v(xring.xph6.tail) - v(xring.xph6.te))
* xring.xph7
let vce = max(vce, v(ph_n7) - v(xring.xph7.tail))
let vce = max(vce, v(ph_p7) - v(xring.xph7.tail))
let vce = max(vce, v(xring.xph7.tail) - v(xring.xph7.te))
* xring.xdiv1
let vce = max(vce, v(divn) - v(xring.xdiv1.tail))
let vce = max(vce, v(divp) - v(xring.xdiv1.tail))
let vce = max(vce, v(xring.xdiv1.tail) - v(xring.xdiv1.te))
* xring.xdiv2
let vce = max(vce, v(xring.dummy2n) - v(xring.xdiv2.tail))
let vce = max(vce, v(xring.dummy2p) - v(xring.xdiv2.tail))
let vce = max(vce, v(xring.xdiv2.tail) - v(xring.xdiv2.te))
* xring.xdiv3
let vce = max(vce, v(xring.dummy3n) - v(xring.xdiv3.tail))
let vce = max(vce, v(xring.dummy3p) - v(xring.xdiv3.tail))
let vce = max(vce, v(xring.xdiv3.tail) - v(xring.xdiv3.te))
* xring.xdiv4
let vce = max(vce, v(xring.dummy4n) - v(xring.xdiv4.tail))
let vce = max(vce, v(xring.dummy4p) - v(xring.xdiv4.tail))
let vce = max(vce, v(xring.xdiv4.tail) - v(xring.xdiv4.te))
* xdivider.xdiv2
let vce = max(vce, v(xdivider.vccd) - v(xdivider.xdiv2.ckp))
let vce = max(vce, v(xdivider.vccd) - v(xdivider.xdiv2.ckn))
let vce = max(vce, v(xdivider.xdiv2.cfs1) - v(xdivider.xdiv2.efs1))
let vce = max(vce, v(xdivider.xdiv2.cfs2) - v(xdivider.xdiv2.efs2))
let vce = max(vce, v(xdivider.xdiv2.cfs3) - v(xdivider.xdiv2.efs3))
let vce = max(vce, v(xdivider.xdiv2.cfs4) - v(xdivider.xdiv2.efs4))
let vce = max(vce, v(xdivider.xdiv2.mta) - v(xdivider.xdiv2.mtail))
let vce = max(vce, v(xdivider.xdiv2.mha) - v(xdivider.xdiv2.mtail))
let vce = max(vce, v(xdivider.xdiv2.mn) - v(xdivider.xdiv2.mta))
let vce = max(vce, v(xdivider.xdiv2.mp) - v(xdivider.xdiv2.mta))
let vce = max(vce, v(xdivider.xdiv2.mn) - v(xdivider.xdiv2.mha))
let vce = max(vce, v(xdivider.xdiv2.mp) - v(xdivider.xdiv2.mha))
let vce = max(vce, v(xdivider.xdiv2.sta) - v(xdivider.xdiv2.stail))
let vce = max(vce, v(xdivider.xdiv2.sha) - v(xdivider.xdiv2.stail))
let vce = max(vce, v(xdivider.halfn) - v(xdivider.xdiv2.sta))
let vce = max(vce, v(xdivider.halfp) - v(xdivider.xdiv2.sta))
let vce = max(vce, v(xdivider.halfn) - v(xdivider.xdiv2.sha))
let vce = max(vce, v(xdivider.halfp) - v(xdivider.xdiv2.sha))
let vce = max(vce, v(xdivider.xdiv2.mtail) - v(xdivider.xdiv2.et1))
let vce = max(vce, v(xdivider.xdiv2.mtail) - v(xdivider.xdiv2.et2))
let vce = max(vce, v(xdivider.xdiv2.mtail) - v(xdivider.xdiv2.et3))
let vce = max(vce, v(xdivider.xdiv2.mtail) - v(xdivider.xdiv2.et4))
let vce = max(vce, v(xdivider.xdiv2.stail) - v(xdivider.xdiv2.et5))
let vce = max(vce, v(xdivider.xdiv2.stail) - v(xdivider.xdiv2.et6))
let vce = max(vce, v(xdivider.xdiv2.stail) - v(xdivider.xdiv2.et7))
let vce = max(vce, v(xdivider.xdiv2.stail) - v(xdivider.xdiv2.et8))

* gates of every sg13_lv device of the two levels
let gate = v(vdd) * 0 - 1
let gate = max(gate, v(band0))
let gate = max(gate, v(band1))
let gate = max(gate, v(band2))
let gate = max(gate, v(band3))
let gate = max(gate, v(div_rst))
let gate = max(gate, v(ring_en))
let gate = max(gate, v(vdd))
let gate = max(gate, v(xdivider.clk))
let gate = max(gate, v(xdivider.ready))
let gate = max(gate, v(xdivider.xconv.en_n))
let gate = max(gate, v(xdivider.xconv.ga))
let gate = max(gate, v(xdivider.xconv.gb))
let gate = max(gate, v(xdivider.xconv.oa))
let gate = max(gate, v(xdivider.xconv.ob))
let gate = max(gate, v(xdivider.xconv.pa))
let gate = max(gate, v(xdivider.xconv.pb))
let gate = max(gate, v(xdivider.xswitch.sense))
let gate = max(gate, v(xdivider.xswitch.senseb))
let gate = max(gate, v(xdivider.xtspc.eval1))
let gate = max(gate, v(xdivider.xtspc.eval2))
let gate = max(gate, v(xdivider.xtspc.eval3))
let gate = max(gate, v(xdivider.xtspc.hold))
let gate = max(gate, v(xdivider.xtspc.hold_n))
let gate = max(gate, v(xdivider.xtspc.mid1))
let gate = max(gate, v(xdivider.xtspc.mid2))
let gate = max(gate, v(xdivider.xtspc.mid3))
let gate = max(gate, v(xdivider.xtspc.q1))
let gate = max(gate, v(xdivider.xtspc.q2))
let gate = max(gate, v(xdivider.xtspc.qb1))
let gate = max(gate, v(xdivider.xtspc.qb2))
let gate = max(gate, v(xdivider.xtspc.qb3))
let gate = max(gate, v(xdivider.xtspc.rst_n))
let gate = max(gate, v(xdivider.xtspc.run))
let gate = max(gate, v(xdivider.xtspc.x2.clkneg))
let gate = max(gate, v(xdivider.xtspc.x2.clkpos))
let gate = max(gate, v(xdivider.xtspc.x2.net1))
let gate = max(gate, v(xdivider.xtspc.x2.net2))
let gate = max(gate, v(xdivider.xtspc.x2.net4))
let gate = max(gate, v(xdivider.xtspc.x2.net5))
let gate = max(gate, v(xdivider.xtspc.x2.net6))
let lv_gate_over_vdd_mv = 1000 * (gate[last] - v(vdd)[last])

let vce_max_v = vce[last]
let vbn_load_ua = 1e6 * i(vvbn)[last]
if vbn_good
  echo "vce_max_v = $&vce_max_v"
  echo "lv_gate_over_vdd_mv = $&lv_gate_over_vdd_mv"
  echo "vbn_load_ua = $&vbn_load_ua"
else
  echo "the bias did not start: vbn $&vbn_end V"
end
.endc
