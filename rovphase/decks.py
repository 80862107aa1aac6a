"""Deck bodies for the loop benches. Each runs after the header, the cells and the SPICE levels."""

PHASES = " ".join(f"ph_p{k}" for k in range(8)) + " " + " ".join(f"ph_n{k}" for k in range(8))
TAP_LOW, TAP_HIGH, TAPS = 0.4, 0.8, 16
PROBES = ("v(src) v(ref_out) v(xcore.divp) v(xcore.divn) v(xcore.xdivider.halfp) v(xcore.xdivider.halfn) "
          "v(xcore.xdivider.clk)")
FILTER_NODES = ["zero", *(f"xc1{letter}.1" for letter in "abcdefghi"), "xc2.1"]


def tap_voltage(code):
    return TAP_LOW + code * (TAP_HIGH - TAP_LOW) / (TAPS - 1)


def _sampler_loads(prefix=""):
    return "\n".join(f"xload_{side}{k} {prefix}ph_{side}{k} 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1"
                     for k in range(8) for side in "pn")


def _setting(code, tune):
    return "\n".join([*(f"alterparam b{bit} = {code >> bit & 1}" for bit in range(4)), f"alterparam tune = {tune}", "reset"])


RING = f"""
.param b0 = 0 b1 = 0 b2 = 0 b3 = 0 tune = 0.6
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vrst rst 0 0
vb0 band0 0 {{vdd * b0}}
vb1 band1 0 {{vdd * b1}}
vb2 band2 0 {{vdd * b2}}
vb3 band3 0 {{vdd * b3}}

* bias, with the pump and preset references as loads
xbias vcc vdd 0 en vbn icp_ref icmp_ref bias
vicp vdd icp_ref 0
vicmp vdd icmp_ref 0

* vctrl through the filter resistance, vmid from an rppd divider
vtune tune 0 {{tune}}
xrtune tune vctrl 0 rppd w=2e-6 l=61e-6 b=0 m=1
xctune vctrl 0 cap_cmim w=31e-6 l=31e-6 m=1
xrmidh vdd vmid 0 rppd w=1e-6 l=46e-6 b=0 m=1
xrmidl vmid 0 0 rppd w=1e-6 l=46e-6 b=0 m=1

xring vcc vdd 0 vbn en band0 band1 band2 band3 vctrl vmid {PHASES} divp divn ring
{_sampler_loads()}

* the divider input is left unloaded: with its emitter followers here the operating point fails
@start@
.control
set norefvalue
@analysis@
.endc
"""


def tuning(runs):
    """Ring frequency for each (band code, vctrl) pair, printed as f_I = Hz in the order given."""
    steps = []
    for index, (code, tune) in enumerate(runs):
        steps.append(_setting(code, tune) + f"""
tran 8p 10n 0 8p
meas tran ta when v(ph_p0) = v(ph_n0) rise = 1 from = 4n
meas tran tb when v(ph_p0) = v(ph_n0) rise = 8 from = 4n
let f_{index} = 7 / (tb - ta)
echo "f_{index} = $&f_{index}"
destroy all""")
    start = ("\n* a short charge into stage 1 starts the ring at once; an .ic there leaves no operating point\n"
             "ikick 0 xring.s1p pulse(0 300u 0.5n 20p 20p 100p 1)\n")
    return RING.replace("@start@", start).replace("@analysis@", "\n".join(steps))


def pump_and_filter():
    """Pump currents at vctrl = vmid and the filter admittance, on the corner's devices."""
    return """
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ven en 0 {vdd}

* up only and down only, each pump with its own bias
xbias_up vcc vdd 0 en vbn_up icp_up icmp_up bias
vicmp_up vdd icmp_up 0
xpump_up vdd 0 icp_up en vdd 0 0 vdd out_up charge_pump
vout_up out_up 0 0.6
xbias_dn vcc vdd 0 en vbn_dn icp_dn icmp_dn bias
vicmp_dn vdd icmp_dn 0
xpump_dn vdd 0 icp_dn en 0 vdd vdd 0 out_dn charge_pump
vout_dn out_dn 0 0.6

* filter driven by a unit current
xfilter vf 0 loop_filter
ifilter 0 vf dc 0 ac 1
rdc vf 0 1e12

.control
set norefvalue
op
let up = i(vout_up)
let dn = -i(vout_dn)
echo "icp_up = $&up"
echo "icp_dn = $&dn"
ac dec 20 1k 10g
let yr = real(1 / v(vf))
let yi = imag(1 / v(vf))
wrdata filter_admittance.txt yr yi
.endc
"""


def lock(band, tap, tstop, ref_delay, corner_vdd, probe_ref=False, start=None):
    """The transistor core at its locked control values, powered up with vctrl at start (the preset tap if None).

    With probe_ref the core gets no reference edge, a second receiver times its delay from the source, and the
    divider's stages are recorded.
    """
    ties = {"rst_n": "high", "bias_en": "high", "ring_en": "high", "div_rst": "low",
            **{f"band{bit}": "high" if band >> bit & 1 else "low" for bit in range(4)},
            **{f"preset{bit}": "high" if tap >> bit & 1 else "low" for bit in range(4)},
            "hold": "low", "cp_en": "high"}
    pins = ["rst_n", "bias_en", "ring_en", "div_rst"] + [f"band{bit}" for bit in range(4)] \
        + [f"preset{bit}" for bit in range(4)] + ["hold", "cp_en"]
    ports = " ".join(f"{name}_{ties[name]}" for name in pins)
    tie_cells = "\n".join(f"xtie_{name} {name}_high vdd 0 sg13g2_tiehi" if ties[name] == "high"
                          else f"xtie_{name} {name}_low vdd 0 sg13g2_tielo" for name in pins)
    start = tap_voltage(tap) if start is None else start
    rise = 80e-12
    period = 6.4e-9
    probe = ""
    if probe_ref:
        probe = f"""
vquiet quiet 0 0
* a second receiver and detector on the same source time the receiver delay
xrx_probe vdd 0 rst_n_probe ref_probe fb_probe ref_out clk_probe fbcnt_probe ref_rx
xtie_probe rst_n_probe vdd 0 sg13g2_tiehi
xtie_fb_probe fb_probe vdd 0 sg13g2_tielo
xrsrc_probe src ref_probe 0 rppd w=2e-6 l=1.5e-6 b=0 m=1
xpfd_probe vdd 0 ref_out fb_probe up_probe upb_probe dn_probe dnb_probe pfd
"""
    filter_nodes = " ".join(f"v(xcore.xfilter.{node})={start:.4f}" for node in FILTER_NODES)
    return f"""
* the whole core has no DC solution (every node goes to nan in the HBT thermal nodes), so it powers up
* from zero like the chip
vvcc vcc 0 pwl(0 0 2n {{vcc}})
vvdd vdd 0 pwl(0 0 2n {{vdd}})

* control inputs held by kit tie cells
{tie_cells}

* reference with real edges through an rppd source resistance
vsrc src 0 pulse(0 {corner_vdd} {ref_delay:.6e} {rise:g} {rise:g} {period / 2 - rise:.6e} {period:g})
xrsrc {"quiet" if probe_ref else "src"} ref_in 0 rppd w=2e-6 l=1.5e-6 b=0 m=1

xcore vcc vdd 0 ref_in {ports} {PHASES} fb clk_ctrl fb_cnt cmp_out pll_core
{_sampler_loads()}
{probe}
* the kit capacitor holds its charge behind a series resistor, so its inner node needs the start value too
.ic v(xcore.vctrl)={start:.4f} {filter_nodes}

.save v(xcore.ref) v(fb) v(xcore.vctrl) i(vvcc) i(vvdd) {PROBES if probe_ref else ""}
.tran 8p {tstop:.6e} 0 8p uic

.control
set norefvalue
run
wrdata lock_waves.txt v(xcore.ref) v(fb) v(xcore.vctrl) i(vvcc) i(vvdd) {PROBES if probe_ref else ""}
.endc
"""
