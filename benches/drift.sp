ring drift: band chosen at 27 C, held from -40 C to 125 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/ring.spice

.param vdd=1.2 vcc=2.5 code=8 vtune=0.6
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
* the temperature is set here, because the band is chosen at 27 C at every corner
let target = 2.5e9
compose temps values -40 125
compose tunes values 0.4 0.6 0.8
let freq = vector(6) * 0
let index = 0
let tindex = 0
let vindex = 0
let celsius = 27
let vt = 0.6
let trial = 0

* band search at vmid and 27 C, as in the ring bench
let code = 0
let bit = 8
while bit >= 1
  let trial = code + bit
  alterparam code = $&trial
  alterparam vtune = 0.6
  reset
  option temp=27
  tran 6p 3.8n 1.6n
  let ta = -1
  let tb = -1
  meas tran ta when v(ph_p0)=v(ph_n0) rise=1 from=1.8n
  meas tran tb when v(ph_p0)=v(ph_n0) rise=4 from=1.8n
  if ta > 0 and tb > ta
    if 3 / (tb - ta) <= target
      let code = trial
    end
  end
  let bit = bit / 2
end
alterparam code = $&code

* frequency at the fixed code, vctrl 0.4, 0.6 and 0.8 V, cold then hot
let index = 0
let tindex = 0
while tindex < 2
  let celsius = temps[tindex]
  let vindex = 0
  while vindex < 3
    let vt = tunes[vindex]
    alterparam vtune = $&vt
    reset
    option temp=$&celsius
    tran 6p 4n 1.6n
    let ta = -1
    let tb = -1
    meas tran ta when v(ph_p0)=v(ph_n0) rise=1 from=1.8n
    meas tran tb when v(ph_p0)=v(ph_n0) rise=5 from=1.8n
    if ta > 0 and tb > ta
      let freq[index] = 4 / (tb - ta)
    end
    let index = index + 1
    let vindex = vindex + 1
  end
  let tindex = tindex + 1
end

* figures in % of 2.5 GHz, a stopped ring reads -100
let drift = 100 * abs(freq[4] - freq[1]) / target
let low_cold = 100 * (target - freq[0]) / target
let low_hot = 100 * (target - freq[3]) / target
let high_cold = 100 * (freq[2] - target) / target
let high_hot = 100 * (freq[5] - target) / target
let reach_low = low_cold
if low_hot < reach_low
  let reach_low = low_hot
end
let reach_high = high_cold
if high_hot < reach_high
  let reach_high = high_hot
end
if freq[1] = 0 or freq[4] = 0
  let drift = 100
end
if freq[0] = 0 or freq[3] = 0
  let reach_low = -100
end
if freq[2] = 0 or freq[5] = 0
  let reach_high = -100
end
echo "band_code = $&code"
let f = freq[0] / 1e9
echo "f_cold_040_ghz = $&f"
let f = freq[1] / 1e9
echo "f_cold_060_ghz = $&f"
let f = freq[2] / 1e9
echo "f_cold_080_ghz = $&f"
let f = freq[3] / 1e9
echo "f_hot_040_ghz = $&f"
let f = freq[4] / 1e9
echo "f_hot_060_ghz = $&f"
let f = freq[5] / 1e9
echo "f_hot_080_ghz = $&f"
echo "drift_pct = $&drift"
echo "reach_low_pct = $&reach_low"
echo "reach_high_pct = $&reach_high"
.endc

.end
