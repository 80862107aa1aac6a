ring tuning: band range, overlap, kvco and npn13G2 vce
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/ring.spice

.param vdd=1.2 vcc=2.5 code=0 vtune=0.6
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
.option method=trap rshunt=1e10 klu

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ven en 0 {vdd}

* bias
xbias vcc vdd 0 en vbn icp_ref icmp_ref bias
vicp vdd icp_ref 0
vicmp vdd icmp_ref 0
* the bias loop finds no operating point from zero at 125 C, so start it near its own
* and hold every node with a 10 GOhm shunt
.nodeset v(xbias.vb1)=0.74 v(xbias.pg)=1.59 v(xbias.x)=2.03 v(xbias.n4)=1.49 v(vbn)=1.0
+ v(xbias.nref)=0.79 v(xbias.cr)=1.24 v(xbias.su)=2.17 v(xbias.c2)=0.66 v(xbias.e2)=0.055
+ v(xbias.su_mid)=1.27 v(xbias.su_low)=0.64 v(xbias.er)=0.235 v(xbias.en_hv)=2.5
* the ring and buffer nodes too, because a first Newton step from zero drives the hbt
* self-heating to NaN in some mismatch samples
.nodeset v(xring.vb_main)=1.3 v(xring.vb_interp)=1.15 v(xring.s1p)=2.04 v(xring.s1n)=2.04
+ v(xring.xcore.top1)=2.29 v(xring.xcore.em1)=1.25 v(xring.xcore.ei1)=1.25 v(xring.xcore.rt1)=0.25
+ v(xring.s2p)=2.04 v(xring.s2n)=2.04 v(xring.xcore.top2)=2.29 v(xring.xcore.em2)=1.25
+ v(xring.xcore.ei2)=1.25 v(xring.xcore.rt2)=0.25 v(xring.s3p)=2.04 v(xring.s3n)=2.04
+ v(xring.xcore.top3)=2.29 v(xring.xcore.em3)=1.25 v(xring.xcore.ei3)=1.25 v(xring.xcore.rt3)=0.25
+ v(xring.s4p)=2.04 v(xring.s4n)=2.04 v(xring.xcore.top4)=2.29 v(xring.xcore.em4)=1.25
+ v(xring.xcore.ei4)=1.25 v(xring.xcore.rt4)=0.25 v(xring.xtune.pb)=1.56 v(xring.xtune.nd)=0.86
+ v(xring.xtune.pdm)=1.3 v(xring.xtune.pdi)=1.45 v(xring.xtune.ft)=1.32 v(ph_p0)=2.36 v(ph_p1)=2.36
+ v(ph_p2)=2.36 v(ph_p3)=2.36 v(ph_p4)=2.36 v(ph_p5)=2.36 v(ph_p6)=2.36 v(ph_p7)=2.36 v(ph_n0)=2.36
+ v(ph_n1)=2.36 v(ph_n2)=2.36 v(ph_n3)=2.36 v(ph_n4)=2.36 v(ph_n5)=2.36 v(ph_n6)=2.36 v(ph_n7)=2.36
+ v(xring.xph0.tail)=1.24 v(xring.xph1.tail)=1.24 v(xring.xph2.tail)=1.24 v(xring.xph3.tail)=1.24
+ v(xring.xph4.tail)=1.24 v(xring.xph5.tail)=1.24 v(xring.xph6.tail)=1.24 v(xring.xph7.tail)=1.24

* band code
vb0 band0 0 {vdd*bit0}
vb1 band1 0 {vdd*bit1}
vb2 band2 0 {vdd*bit2}
vb3 band3 0 {vdd*bit3}

* vctrl through a filter-like source impedance, vmid from an rppd divider of vdd
vtune tune 0 {vtune}
xrtune tune vctrl 0 rppd w=2e-6 l=61e-6 b=0 m=1
xctune vctrl 0 cap_cmim w=31e-6 l=31e-6 m=1
xrmidh vdd vmid 0 rppd w=1e-6 l=46e-6 b=0 m=1
xrmidl vmid 0 0 rppd w=1e-6 l=46e-6 b=0 m=1

xring vcc vdd 0 vbn en band0 band1 band2 band3 vctrl vmid
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7
+ ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 divp divn ring

* sampler loads
xcp0 ph_p0 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcn0 ph_n0 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcp1 ph_p1 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcn1 ph_n1 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcp2 ph_p2 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcn2 ph_n2 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcp3 ph_p3 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcn3 ph_n3 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcp4 ph_p4 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcn4 ph_n4 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcp5 ph_p5 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcn5 ph_n5 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcp6 ph_p6 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcn6 ph_n6 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcp7 ph_p7 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcn7 ph_n7 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1

* divider clock input, emitter followers on unit sinks
xqfp vcc divp dfp 0 npn13G2 Nx=1
xqsp dfp vbn dsp 0 npn13G2 Nx=1
xrsp dsp 0 0 rppd w=1e-6 l=8.2e-6 b=0 m=1
xqfn vcc divn dfn 0 npn13G2 Nx=1
xqsn dfn vbn dsn 0 npn13G2 Nx=1
xrsn dsn 0 0 rppd w=1e-6 l=8.2e-6 b=0 m=1

* a short kick into stage 1 starts the ring at once
ikick xring.s1p 0 pulse(0 300u 0.1n 20p 20p 100p 1)

.control
let freq = vector(48) * 0
let vcemax = 0
compose tunes values 0.4 0.6 0.8
let index = 0
let code = 0
while code < 16
  let tindex = 0
  while tindex < 3
    let vt = tunes[tindex]
    alterparam code = $&code
    alterparam vtune = $&vt
    reset
    tran 6p 6n 1n
    let ta = -1
    let tb = -1
    meas tran ta when v(ph_p0)=v(ph_n0) rise=1 from=2n
    meas tran tb when v(ph_p0)=v(ph_n0) rise=6 from=2n
    if ta > 0 and tb > ta
      let freq[index] = 5 / (tb - ta)
    end
    let vce = 0
    let v1 = vecmax(v(xring.s1p)-v(xring.xcore.em1))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.s1p)-v(xring.xcore.ei1))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.s1n)-v(xring.xcore.em1))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.s1n)-v(xring.xcore.ei1))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.xcore.em1)-v(xring.xcore.rm1))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.xcore.ei1)-v(xring.xcore.ri1))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.s2p)-v(xring.xcore.em2))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.s2p)-v(xring.xcore.ei2))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.s2n)-v(xring.xcore.em2))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.s2n)-v(xring.xcore.ei2))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.xcore.em2)-v(xring.xcore.rm2))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.xcore.ei2)-v(xring.xcore.ri2))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.s3p)-v(xring.xcore.em3))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.s3p)-v(xring.xcore.ei3))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.s3n)-v(xring.xcore.em3))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.s3n)-v(xring.xcore.ei3))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.xcore.em3)-v(xring.xcore.rm3))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.xcore.ei3)-v(xring.xcore.ri3))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.s4p)-v(xring.xcore.em4))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.s4p)-v(xring.xcore.ei4))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.s4n)-v(xring.xcore.em4))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.s4n)-v(xring.xcore.ei4))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.xcore.em4)-v(xring.xcore.rm4))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.xcore.ei4)-v(xring.xcore.ri4))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(ph_n0)-v(xring.xph0.tail))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(ph_p0)-v(xring.xph0.tail))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.xph0.tail)-v(xring.xph0.te))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(ph_n1)-v(xring.xph1.tail))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(ph_p1)-v(xring.xph1.tail))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.xph1.tail)-v(xring.xph1.te))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(ph_n2)-v(xring.xph2.tail))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(ph_p2)-v(xring.xph2.tail))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.xph2.tail)-v(xring.xph2.te))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(ph_n3)-v(xring.xph3.tail))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(ph_p3)-v(xring.xph3.tail))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.xph3.tail)-v(xring.xph3.te))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(ph_n4)-v(xring.xph4.tail))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(ph_p4)-v(xring.xph4.tail))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.xph4.tail)-v(xring.xph4.te))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(ph_n5)-v(xring.xph5.tail))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(ph_p5)-v(xring.xph5.tail))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.xph5.tail)-v(xring.xph5.te))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(ph_n6)-v(xring.xph6.tail))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(ph_p6)-v(xring.xph6.tail))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.xph6.tail)-v(xring.xph6.te))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(ph_n7)-v(xring.xph7.tail))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(ph_p7)-v(xring.xph7.tail))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.xph7.tail)-v(xring.xph7.te))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(divn)-v(xring.xdiv1.tail))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(divp)-v(xring.xdiv1.tail))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.xdiv1.tail)-v(xring.xdiv1.te))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.dummy2n)-v(xring.xdiv2.tail))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.dummy2p)-v(xring.xdiv2.tail))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.xdiv2.tail)-v(xring.xdiv2.te))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.dummy3n)-v(xring.xdiv3.tail))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.dummy3p)-v(xring.xdiv3.tail))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.xdiv3.tail)-v(xring.xdiv3.te))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.dummy4n)-v(xring.xdiv4.tail))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.dummy4p)-v(xring.xdiv4.tail))
    if v1 > vce
    let vce = v1
    end
    let v1 = vecmax(v(xring.xdiv4.tail)-v(xring.xdiv4.te))
    if v1 > vce
    let vce = v1
    end
    if vce > vcemax
      let vcemax = vce
    end
    let index = index + 1
    let tindex = tindex + 1
  end
  let code = code + 1
end

* vmid is the middle of each run of three; vctrl 0.4 V first, 0.8 V last
let fmin = freq[0] / 1e9
let fmax = freq[47] / 1e9
let overlap = 100
let code = 0
while code < 15
  let top = freq[3 * code + 2]
  let bottom = freq[3 * code + 3]
  let gap = 100 * (top - bottom) / 2.5e9
  if gap < overlap
    let overlap = gap
  end
  let code = code + 1
end
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_min_pct = $&overlap"
let fm = freq[1] / 1e9
echo "fmid_c00_ghz = $&fm"
let fm = freq[4] / 1e9
echo "fmid_c01_ghz = $&fm"
let fm = freq[7] / 1e9
echo "fmid_c02_ghz = $&fm"
let fm = freq[10] / 1e9
echo "fmid_c03_ghz = $&fm"
let fm = freq[13] / 1e9
echo "fmid_c04_ghz = $&fm"
let fm = freq[16] / 1e9
echo "fmid_c05_ghz = $&fm"
let fm = freq[19] / 1e9
echo "fmid_c06_ghz = $&fm"
let fm = freq[22] / 1e9
echo "fmid_c07_ghz = $&fm"
let fm = freq[25] / 1e9
echo "fmid_c08_ghz = $&fm"
let fm = freq[28] / 1e9
echo "fmid_c09_ghz = $&fm"
let fm = freq[31] / 1e9
echo "fmid_c10_ghz = $&fm"
let fm = freq[34] / 1e9
echo "fmid_c11_ghz = $&fm"
let fm = freq[37] / 1e9
echo "fmid_c12_ghz = $&fm"
let fm = freq[40] / 1e9
echo "fmid_c13_ghz = $&fm"
let fm = freq[43] / 1e9
echo "fmid_c14_ghz = $&fm"
let fm = freq[46] / 1e9
echo "fmid_c15_ghz = $&fm"
let kv = (freq[2] - freq[0]) / 0.4 / 1e6
echo "kvco_c00_mhzv = $&kv"
let kv = (freq[5] - freq[3]) / 0.4 / 1e6
echo "kvco_c01_mhzv = $&kv"
let kv = (freq[8] - freq[6]) / 0.4 / 1e6
echo "kvco_c02_mhzv = $&kv"
let kv = (freq[11] - freq[9]) / 0.4 / 1e6
echo "kvco_c03_mhzv = $&kv"
let kv = (freq[14] - freq[12]) / 0.4 / 1e6
echo "kvco_c04_mhzv = $&kv"
let kv = (freq[17] - freq[15]) / 0.4 / 1e6
echo "kvco_c05_mhzv = $&kv"
let kv = (freq[20] - freq[18]) / 0.4 / 1e6
echo "kvco_c06_mhzv = $&kv"
let kv = (freq[23] - freq[21]) / 0.4 / 1e6
echo "kvco_c07_mhzv = $&kv"
let kv = (freq[26] - freq[24]) / 0.4 / 1e6
echo "kvco_c08_mhzv = $&kv"
let kv = (freq[29] - freq[27]) / 0.4 / 1e6
echo "kvco_c09_mhzv = $&kv"
let kv = (freq[32] - freq[30]) / 0.4 / 1e6
echo "kvco_c10_mhzv = $&kv"
let kv = (freq[35] - freq[33]) / 0.4 / 1e6
echo "kvco_c11_mhzv = $&kv"
let kv = (freq[38] - freq[36]) / 0.4 / 1e6
echo "kvco_c12_mhzv = $&kv"
let kv = (freq[41] - freq[39]) / 0.4 / 1e6
echo "kvco_c13_mhzv = $&kv"
let kv = (freq[44] - freq[42]) / 0.4 / 1e6
echo "kvco_c14_mhzv = $&kv"
let kv = (freq[47] - freq[45]) / 0.4 / 1e6
echo "kvco_c15_mhzv = $&kv"
echo "vce_max_v = $&vcemax"
.endc

.end
