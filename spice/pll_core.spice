* rovphase analog core

.subckt pll_core vcc vdd vss ref_in rst_n bias_en ring_en div_rst band0 band1 band2 band3
+ preset0 preset1 preset2 preset3 hold cp_en locked
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7
+ fb clk_ctrl fb_cnt cmp_out

xbias vcc vdd vss bias_en vbn icp_ref icmp_ref bias

xring vcc vdd vss vbn ring_en locked band0 band1 band2 band3 vctrl vmid
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 divp divn ring
xdivider vcc vdd vss vbn ring_en div_rst divp divn fb divider

xref_rx vdd vss rst_n ref_in fb ref clk_ctrl fb_cnt ref_rx
xpfd vdd vss ref fb up upb dn dnb div_rst pfd
xpump vdd vss icp_ref cp_en up upb dn dnb vctrl charge_pump
xfilter vctrl vss loop_filter
xpreset vdd vss icmp_ref hold preset0 preset1 preset2 preset3 vctrl vmid cmp_out filter_preset

* wire loads between the blocks
xwire_vctrl vctrl vss cparasitic C=30f
xwire_vmid vmid vss cparasitic C=20f
xwire_ref ref vss cparasitic C=10f
xwire_fb fb vss cparasitic C=10f
xwire_up up vss cparasitic C=5f
xwire_upb upb vss cparasitic C=5f
xwire_dn dn vss cparasitic C=5f
xwire_dnb dnb vss cparasitic C=5f
xwire_icp icp_ref vss cparasitic C=20f
xwire_icmp icmp_ref vss cparasitic C=20f
.ends
