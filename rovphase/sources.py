"""Noise of the charge pump, the loop filter, the edges of the reference and feedback paths and the phase buffers'
own edges, for the loop's jitter estimate.

ngspice has no periodic noise analysis, so each source is found from .noise at a DC operating point that stands for
the moment that matters, and from transients with real edges where a slope is needed.
"""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from rovphase import measure, settling, spice

FIT_BAND = (1e4, 1e8)
PUMP_SWEEP = "dec 10 10k 100meg"
FILTER_SWEEP = "dec 10 10k 1g"
EDGE_SWEEP = "dec 20 1meg 100g"
EDGE_BAND = (1e6, 1e11)
VOLTS = 0.6
SETTLE = 20e-9
# the operating point of a noise run must sit within this of the transient it starts from
DRIFT = 5e-3
# kit npn13G2 thermal node: its 1 GOhm resistor is a modelling device, not a noise source
THERMAL_NODE = re.compile(r"^r\..*\.rt$")
# pll_core's wire loads on the nets that the path decks hold
PATH_WIRES = "\n".join(line for line in settling.WIRES.splitlines()
                       if not line.startswith(("xwire_vctrl", "xwire_vmid", "xwire_icmp")))


# raw files

def read_raw(path):
    """Plots of an ASCII raw file as a list of (plot name, variable names, values shaped (points, variables)).

    Variable names may hold spaces, so the variable lines are split on tabs. Raises on a complex plot, a header that
    disagrees with its values, or a file that is garbled or cut short.
    """
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    lines = path.read_text(errors="replace").splitlines()
    plots, index = [], 0
    while index < len(lines):
        if not lines[index].strip():
            index += 1
            continue
        header = {}
        while index < len(lines) and lines[index].strip() != "Variables:":
            key, colon, value = lines[index].partition(":")
            if not colon:
                raise spice.SimulationError(f"{path}: not a raw header line: {lines[index][:80]}")
            header[key.strip().lower()] = value.strip()
            index += 1
        try:
            count = int(header["no. variables"])
            points = int(header["no. points"])
            name = header["plotname"]
        except (KeyError, ValueError):
            raise spice.SimulationError(f"{path}: a plot header lacks its name or sizes") from None
        if "complex" in header.get("flags", "").lower():
            raise spice.SimulationError(f"{path}: plot {name} is complex")
        if index + count + 1 >= len(lines) or count < 1 or points < 1:
            raise spice.SimulationError(f"{path}: plot {name} is cut short")
        names = []
        for number, line in enumerate(lines[index + 1:index + 1 + count]):
            fields = line.split("\t")
            if len(fields) < 4 or fields[0].strip() or fields[1].strip() != str(number) or not fields[2].strip():
                raise spice.SimulationError(f"{path}: variable {number} of {name} is garbled: {line[:80]}")
            names.append(fields[2].strip())
        index += count + 1
        if lines[index].strip() != "Values:":
            raise spice.SimulationError(f"{path}: plot {name} has no values")
        index += 1
        tokens = []
        while index < len(lines) and not lines[index].startswith("Title:"):
            tokens += lines[index].split()
            index += 1
        if len(tokens) != points * (count + 1):
            raise spice.SimulationError(f"{path}: plot {name} holds {len(tokens)} values, not {points * (count + 1)}")
        try:
            table = np.array(tokens, dtype=float).reshape(points, count + 1)
        except ValueError:
            raise spice.SimulationError(f"{path}: plot {name} holds a value that is not a number") from None
        if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table)):
            raise spice.SimulationError(f"{path}: the values of plot {name} are garbled")
        plots.append((name, names, table[:, 1:]))
    if not plots:
        raise spice.SimulationError(f"{path} holds no plot")
    return plots


def noise_plot(path):
    """(frequency, variable names, values) of the single noise density plot of a raw file."""
    plots = read_raw(path)
    if len(plots) != 1 or not plots[0][0].lower().startswith("noise spectral density"):
        raise spice.SimulationError(f"{path} holds no single noise density plot")
    _, names, values = plots[0]
    if names[0] != "frequency":
        raise spice.SimulationError(f"{path} has no frequency scale")
    frequency = values[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise spice.SimulationError(f"{path}: the frequency scale does not rise")
    return frequency, names, values


def device_densities(names, values):
    """Each device's output noise power density {device: array} from a noise plot with a summary at every point.

    ngspice lists a device's own density (onoise_DEVICE) before its mechanisms (onoise_DEVICE_MECHANISM, where the
    mechanism may hold spaces), all in V/sqrt(Hz) and adding in power. The devices must add up to onoise_spectrum.
    """
    if "onoise_spectrum" not in names:
        raise spice.SimulationError("the noise plot has no onoise_spectrum")
    devices, current = {}, None
    for column, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        if current is not None and device.startswith(current + "_"):
            continue
        if device in devices:
            raise spice.SimulationError(f"device {device} is listed twice")
        devices[device] = values[:, column] ** 2
        current = device
    if not devices:
        raise spice.SimulationError("the noise plot holds no device densities")
    total = values[:, names.index("onoise_spectrum")] ** 2
    summed = sum(devices.values())
    if not np.allclose(summed, total, rtol=1e-3, atol=0):
        raise spice.SimulationError("the device densities do not add up to onoise_spectrum")
    return devices


def instance(device):
    """Instance path of a noise device name: n.xbias.xm1.nsg13_lv_pmos is xbias.xm1."""
    kind, dot, rest = device.partition(".")
    if not dot or len(kind) != 1 or "." not in rest:
        raise spice.SimulationError(f"{device} is not a device of a kit subcircuit")
    return rest.rpartition(".")[0]


def physical(devices):
    """The devices less the thermal-node resistors of npn13G2."""
    return {name: density for name, density in devices.items() if not THERMAL_NODE.match(name)}


# spectra

def flicker_fit(frequency, density, band=FIT_BAND):
    """(W, F) of density = W + F / f over band, fitted in relative terms with neither term negative."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise measure.MeasurementError("frequency and density must be equal 1-D arrays")
    keep = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(keep) < 3:
        raise measure.MeasurementError("fewer than three points in the fit band")
    f, s = frequency[keep], density[keep]
    if not (np.all(np.isfinite(s)) and np.all(s > 0) and np.all(f > 0)):
        raise measure.MeasurementError("the density in the fit band is not finite and positive")
    rows = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    # scaled columns keep the two unknowns of similar size for the solver
    scale = np.array([1 / np.max(rows[:, 0]), 1 / np.max(rows[:, 1])])
    solution, _ = nnls(rows * scale, np.ones_like(f))
    white, flicker = solution * scale
    return float(white), float(flicker)


def fit_error(frequency, density, white, flicker, band=FIT_BAND):
    """Largest relative departure of the density from W + F / f inside band."""
    frequency = np.asarray(frequency, dtype=float)
    keep = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    model = white + flicker / frequency[keep]
    return float(np.max(np.abs(np.asarray(density)[keep] / model - 1)))


def band_integral(frequency, density, low, high):
    """Integral of a power density over low to high, piecewise as power laws between the points (exact for W, F / f
    and the slopes of poles)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or frequency.size < 2:
        raise measure.MeasurementError("frequency and density must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0) and np.all(np.diff(frequency) > 0)
            and frequency[0] > 0):
        raise measure.MeasurementError("the density must be finite and not negative on a rising frequency grid")
    if not (frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9)):
        raise measure.MeasurementError(f"the band {low:g} to {high:g} Hz is outside the spectrum")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    values = np.concatenate([[density_at(frequency, density, low)], density[inside],
                             [density_at(frequency, density, high)]])
    total = 0.0
    for f0, f1, s0, s1 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if s0 <= 0 or s1 <= 0:
            total += (s0 + s1) / 2 * (f1 - f0)
            continue
        power = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(power + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (power + 1) * ((f1 / f0) ** (power + 1) - 1)
    return total


def density_at(frequency, density, point):
    """Density at one frequency, interpolated in log-log between the points."""
    place = int(np.clip(np.searchsorted(frequency, point), 1, frequency.size - 1))
    f0, f1, s0, s1 = frequency[place - 1], frequency[place], density[place - 1], density[place]
    if s0 <= 0 or s1 <= 0:
        return float(s0 + (s1 - s0) * (point - f0) / (f1 - f0))
    return float(s0 * (s1 / s0) ** (math.log(point / f0) / math.log(f1 / f0)))


def edge_jitter(frequency, density, slope, band=EDGE_BAND):
    """rms time noise of an edge: the rms noise voltage over band divided by the slew at the crossing."""
    if not (math.isfinite(slope) and slope != 0):
        raise measure.MeasurementError(f"slope {slope} V/s is no edge")
    return math.sqrt(band_integral(frequency, density, *band)) / abs(slope)


# noise at an operating point carried over from a transient

def settled(corner, name, circuit, state):
    """Node voltages {node: volts} at the end of a transient of SETTLE from the bias state's operating point."""
    path = corner.folder / f"{name}_settled.ic"
    path.unlink(missing_ok=True)
    body = f"""{circuit}
{state}
.control
tran 0.1n {SETTLE:g}
wrnodev {path.name}
let points = length(time)
echo "points = $&points"
.endc
"""
    _, _, seconds = spice.run(corner, f"{name}_settle", body, levels=[])
    if not path.is_file():
        raise spice.SimulationError(f"the {name} transient wrote no state")
    return spice.parse_nodes(path.read_text(errors="replace")), seconds


def held_noise(corner, name, circuit, state, output, source, sweep):
    """Noise plot of a circuit at the operating point that a transient from the bias state settles to.

    .noise takes no .ic, and at 125 C and -40 C Newton from the kit's junction voltages meets a NaN in the npn13G2
    self-heating and gmin stepping does not recover. The transient's node voltages go in as .nodeset lines and gmin
    stepping is skipped, so that source stepping takes over when Newton fails. The operating point is written and
    must lie within DRIFT of the transient on every node. Returns (frequency, names, values, CPU seconds).
    """
    nodes, seconds = settled(corner, name, circuit, state)
    raw, found = corner.folder / f"{name}.raw", corner.folder / f"{name}_op.ic"
    for path in (raw, found):
        path.unlink(missing_ok=True)
    nodesets = "\n".join(f".nodeset v({node}) = {volts:.10g}" for node, volts in nodes.items())
    body = f"""{circuit}
{nodesets}
.option gminsteps=0
.control
op
wrnodev {found.name}
noise {output} {source} {sweep} 1
setplot noise1
set filetype=ascii
write {raw.name} all
let points = length(frequency)
echo "points = $&points"
.endc
"""
    _, _, more = spice.run(corner, name, body, levels=[])
    if not found.is_file():
        raise spice.SimulationError(f"the {name} run wrote no operating point")
    point = spice.parse_nodes(found.read_text(errors="replace"))
    common = set(point) & set(nodes)
    if not common:
        raise spice.SimulationError(f"the {name} operating point shares no node with its transient")
    worst = max(common, key=lambda node: abs(point[node] - nodes[node]))
    if abs(point[worst] - nodes[worst]) > DRIFT:
        raise spice.SimulationError(f"the {name} operating point has {worst} at {point[worst]:.4f} V, the transient "
                                    f"{nodes[worst]:.4f} V")
    frequency, names, values = noise_plot(raw)
    return frequency, names, values, seconds + more


# charge pump

SUPPLIES = """vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ven en 0 {vdd}"""
BIAS = "xbias vcc vdd 0 en vbn icp_ref icmp_ref bias"


def pump_circuit(on, volts=VOLTS):
    """The pump on the bias cell with both switches on or both off, vctrl held at volts by a source whose current
    appears as the voltage of node sense (1 V per A)."""
    level = {True: "{vdd}", False: "0"}
    return f"""
{SUPPLIES}
{BIAS}
vicmp vdd icmp_ref 0
xpump vdd 0 icp_ref en up upb dn dnb vctrl charge_pump
vup up 0 {level[on]}
vupb upb 0 {level[not on]}
vdn dn 0 {level[on]}
vdnb dnb 0 {level[not on]}
vhold vctrl 0 {volts:.6g} ac 1
hsense sense 0 vhold 1
"""


def pump_noise(corner, state, volts=VOLTS):
    """Output noise current of the pump into vctrl held at volts, with UP and DN both on (as in the reset overlap)
    and both off.

    Returns {"on": ..., "off": ...}, each with frequency (Hz), density (A^2/Hz, one-sided), the fit density =
    white + flicker / f over FIT_BAND with its largest relative error, the bias cell's own density, fit and shares of
    both terms, and cpu_seconds.
    """
    found = {}
    for label, on in (("on", True), ("off", False)):
        frequency, names, values, seconds = held_noise(corner, f"pump_{label}", pump_circuit(on, volts), state,
                                                       "v(sense)", "vhold", PUMP_SWEEP)
        devices = physical(device_densities(names, values))
        density = sum(devices.values())
        bias = sum((value for device, value in devices.items() if instance(device).startswith("xbias.")),
                   np.zeros_like(density))
        if not np.any(bias > 0):
            raise spice.SimulationError("the pump noise holds nothing of the bias cell")
        white, flicker = flicker_fit(frequency, density)
        bias_white, bias_flicker = flicker_fit(frequency, bias)
        found[label] = {
            "frequency": frequency, "density": density, "white": white, "flicker": flicker,
            "fit_error": fit_error(frequency, density, white, flicker),
            "bias_density": bias, "bias_white": bias_white, "bias_flicker": bias_flicker,
            "bias_white_share": bias_white / white if white > 0 else math.nan,
            "bias_flicker_share": bias_flicker / flicker if flicker > 0 else math.nan,
            "bias_share": band_integral(frequency, bias, *FIT_BAND) / band_integral(frequency, density, *FIT_BAND),
            "cpu_seconds": seconds,
        }
    return found


# loop filter

def filter_circuit(volts=VOLTS, code=8):
    """loop_filter on vctrl with filter_preset (hold gate closed, preset code) and the pump with both switches off,
    each on the bias cell as in pll_core, vctrl held at volts by a source whose current appears at node sense."""
    bits = "\n".join(f"vpreset{bit} preset{bit} 0 {'{vdd}' if code >> bit & 1 else 0}" for bit in range(4))
    return f"""
{SUPPLIES}
{BIAS}
xpump vdd 0 icp_ref en up upb dn dnb vctrl charge_pump
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
xfilter vctrl 0 loop_filter
xpreset vdd 0 icmp_ref hold preset0 preset1 preset2 preset3 vctrl vmid cmp_out filter_preset
vhold hold 0 0
{bits}
xwire_vctrl vctrl 0 cparasitic C=30f
vctrl_held vctrl 0 {volts:.6g} ac 1
hsense sense 0 vctrl_held 1
"""


def filter_noise(corner, state, volts=VOLTS):
    """Open-circuit noise voltage at vctrl of the loop filter, the preset (hold off) and the pump's off output.

    vctrl is held at volts for the operating point. With the holding source as the noise input, ngspice's input
    noise is the output noise current over the admittance at vctrl, which is the open-circuit noise voltage, so
    every device's share follows from the same ratio. Returns frequency (Hz), density (V^2/Hz), resistor_density
    (the filter's own resistor alone), admittance (|Y| at vctrl, S) and cpu_seconds.
    """
    frequency, names, values, seconds = held_noise(corner, "filter", filter_circuit(volts), state, "v(sense)",
                                                   "vctrl_held", FILTER_SWEEP)
    gain = values[:, names.index("onoise_spectrum")] / values[:, names.index("inoise_spectrum")]
    if not np.all(np.isfinite(gain) & (gain > 0)):
        raise spice.SimulationError("the filter's admittance at vctrl is not finite")
    devices = physical(device_densities(names, values))
    resistors = [device for device in devices if instance(device) == "xfilter.xr1"]
    if len(resistors) != 1:
        raise spice.SimulationError("the noise plot has no single device for the filter's resistor")
    return {"frequency": frequency, "density": sum(devices.values()) / gain ** 2,
            "resistor_density": devices[resistors[0]] / gain ** 2, "admittance": gain, "cpu_seconds": seconds}


# edges of the reference and feedback paths

RELEASE = 1.5e-9
DRIVE = 0.5e-9
INPUT_PERIOD = 400e-12
# the first fb fall after the reset comes about 3.8 ns after RELEASE, and the rise 3.2 ns after the fall
SLOW_LIMIT = 10e-9
SLOW_STEP = 12e-12
FAST_LEAD = 2.15e-9
FAST_LIMIT = 2.5e-9
FAST_STEP = 3e-12
REF_LEAD = 0.2e-9
RAILS = ("0", "vdd", "vcc", "xdivider.vccd")


def trapezoids(start, stop, low, high, inverted=False, period=INPUT_PERIOD, edge=0.2):
    """Points of a periodic trapezoid from start to stop, 50% duty at mid-swing, edges of edge periods."""
    first, second = (high, low) if inverted else (low, high)
    points, time = [(0.0, first)], start
    while time < stop:
        points += [(time, first), (time + edge * period, second), (time + period / 2, second),
                   (time + (0.5 + edge) * period, first)]
        time += period
    return points


def stimuli(vdd, reference):
    """Points of the bench's sources: the reference's rising edge at reference, the reset of the divider and the
    detector falling at RELEASE, and the drive of the ring-like stage about vlow."""
    stop = SLOW_LIMIT + FAST_LIMIT + FAST_LEAD
    return {
        "vsrc": [(0.0, 0.0), (reference, 0.0), (reference + 80e-12, vdd)],
        "vrst": [(0.0, vdd), (RELEASE, vdd), (RELEASE + 50e-12, 0.0)],
        "vsourcep": trapezoids(DRIVE, stop, 0.0, 0.4),
        "vsourcen": trapezoids(DRIVE, stop, 0.0, 0.4, inverted=True),
    }


def pwl(points, shift=0.0):
    """A pwl source from points, moved back by shift, with its value at shift as its first point."""
    times = np.array([time for time, _ in points], dtype=float)
    values = np.array([value for _, value in points], dtype=float)
    later = times > shift
    kept = [(0.0, float(np.interp(shift, times, values)))]
    kept += [(time - shift, value) for time, value in zip(times[later], values[later])]
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in kept) + ")"


def path_circuit(points, shift=0.0, volts=VOLTS):
    """Reference receiver and divider into the detector and the pump, on the bias cell, with the wire loads of
    pll_core, and the pwl sources given as points moved back by shift.

    The reference has 80 ps edges through an rppd source resistance, as in the lock decks. The divider takes the
    ring's divider buffer, driven by a ring-like CML stage at 2.5 GHz as in the divider bench. div_rst holds the
    divider and the detector through the operating point.
    """
    tails = "\n".join(f"xqt{k} stagetail vbn et{k} 0 npn13G2 Nx=1\nxre{k} et{k} 0 0 rppd w=1e-6 l=8.2e-6 b=0 m=1"
                      for k in range(1, 5))
    return f"""
{SUPPLIES}
{BIAS}
vicmp vdd icmp_ref 0
xpump vdd 0 icp_ref en up upb dn dnb vctrl charge_pump
vhold vctrl 0 {volts:.6g}

* reference
vsrc src 0 {pwl(points["vsrc"], shift)}
xrsrc src ref_in 0 rppd w=2e-6 l=1.5e-6 b=0 m=1
xref_rx vdd 0 rst_n ref_in fb ref clk_ctrl fb_cnt ref_rx
xtie_rst rst_n vdd 0 sg13g2_tiehi

* divider and detector reset
vrst rst_src 0 {pwl(points["vrst"], shift)}
xrrst rst_src div_rst 0 rppd w=1e-6 l=1e-6 b=0 m=1
xpfd vdd 0 ref fb up upb dn dnb div_rst pfd

* ring-like CML stage into the divider buffer
vlow low vcc -1.1
vsourcep sourcep low {pwl(points["vsourcep"], shift)}
vsourcen sourcen low {pwl(points["vsourcen"], shift)}
xrsp sourcep basep 0 rppd w=2e-6 l=2e-6 b=0 m=1
xrsn sourcen basen 0 rppd w=2e-6 l=2e-6 b=0 m=1
xqsp stagen basep stagetail 0 npn13G2 Nx=1
xqsn stagep basen stagetail 0 npn13G2 Nx=1
xrlp vcc stagep 0 rppd w=2e-6 l=5.5e-6 b=0 m=1
xrln vcc stagen 0 rppd w=2e-6 l=5.5e-6 b=0 m=1
{tails}
xwsp stagep 0 cparasitic c=12f
xwsn stagen 0 cparasitic c=12f
xbuffer vcc vdd 0 vbn en stagep stagen divp divn div_buffer
xdivider vcc vdd 0 vbn en div_rst divp divn fb divider

{PATH_WIRES}
"""


# flat devices and stages

@dataclasses.dataclass(frozen=True)
class Device:
    path: str
    master: str
    nodes: tuple
    parameters: tuple


def flatten(text, body):
    """Every leaf device of the instance lines of body, subcircuits expanded from text, with ngspice's flat names."""
    cells = spice.subcircuits(text)
    found = []

    def expand(words, prefix, net):
        names, master = spice.instance_parts(words)
        path = prefix + words[0]
        nodes = tuple(net(word) for word in names)
        if master in cells:
            ports, inner = cells[master]
            if len(ports) != len(nodes):
                raise spice.SimulationError(f"{path} gives {len(nodes)} nodes to {master}, which has {len(ports)}")
            outer = dict(zip(ports, nodes))
            for child in inner:
                expand(child, path + ".", lambda name, outer=outer, path=path: outer.get(
                    name, "0" if name == "0" else f"{path}.{name}"))
        else:
            found.append(Device(path, master, nodes, tuple(words[1 + len(names) + 1:])))

    for line in spice.logical_lines(body):
        if line[0] in "xX":
            expand(line.lower().split(), "", lambda name: name)
    return found


def channel(device):
    """The terminals between which a device conducts: drain and source, collector and emitter, or both ends of a
    resistor. Capacitors have none."""
    if device.master.startswith(("sg13_lv_", "sg13_hv_", "npn13g2")):
        return device.nodes[0], device.nodes[2]
    if device.master in ("rppd", "rhigh", "rsil"):
        return device.nodes[0], device.nodes[1]
    if device.master in ("cap_cmim", "cparasitic"):
        return ()
    raise spice.SimulationError(f"{device.path} is a {device.master}, which has no terminal roles here")


def stage_network(devices, outputs, rails=RAILS):
    """Nodes, own devices and load devices of the stage that drives outputs.

    The stage is every device joined to an output by drains and sources (collectors and emitters, resistors),
    up to the rails. Its loads are the other devices with a terminal on one of those nodes.
    """
    joined = {}
    for device in devices:
        for node in channel(device):
            joined.setdefault(node, []).append(device)
    nodes, own, frontier = set(outputs), [], list(outputs)
    while frontier:
        node = frontier.pop()
        for device in joined.get(node, []):
            if device in own:
                continue
            own.append(device)
            for other in channel(device):
                if other not in nodes and other not in rails:
                    nodes.add(other)
                    frontier.append(other)
    if not own:
        raise spice.SimulationError(f"nothing drives {' and '.join(outputs)}")
    loads = [device for device in devices if device not in own and nodes & set(device.nodes)]
    return nodes, own, loads


@dataclasses.dataclass(frozen=True)
class Stage:
    """A switching node on a path: output (and negative, for a differential stage), the input swept to put the
    output at its threshold, and how that bias point stands for the edge."""
    name: str
    output: str
    adjust: str
    bias: str
    negative: str = ""
    source: str = ""


RECEIVER = [
    Stage("ref_rx input inverter", "xref_rx.refb", "ref_in", "ref_in at the inverter's threshold"),
    Stage("ref_rx output inverter", "ref", "xref_rx.refb", "refb at the inverter's threshold"),
]


def flop_front(side, flop, clock):
    """The clock inverter, clock buffer and slave of one of the detector's kit flip-flops."""
    return [
        Stage(f"pfd {side} flop clock inverter", f"xpfd.{flop}.clkneg", clock, f"{clock} at the inverter's threshold"),
        Stage(f"pfd {side} flop clock buffer", f"xpfd.{flop}.clkpos", f"xpfd.{flop}.clkneg",
              "clkneg at the inverter's threshold"),
        Stage(f"pfd {side} flop slave", f"xpfd.{flop}.net5", f"xpfd.{flop}.net6",
              "clock held through the open transfer gate as at the crossing, the master's output inverter swept "
              "to its threshold through it"),
    ]


DETECTOR_UP = flop_front("ref", "xfu", "ref") + [
    Stage("pfd ref flop inverted output", "xpfd.qub", "xpfd.xfu.net5", "slave node at the inverter's threshold"),
    Stage("pfd UP steering gate", "xpfd.puc", "xpfd.qub",
          "qub at the NOR's threshold, rst low, the keeper's input held as at the crossing"),
    Stage("pfd UP switch driver", "upb", "xpfd.puc", "puc at the inverter's threshold, the pump switch as load"),
]
DIVIDER = [
    Stage("div2_cml slave latch", "xdivider.halfp", "xdivider.xdiv2.mp",
          "master output swept to balance the outputs, clock and tail held as at the crossing",
          negative="xdivider.halfn"),
    Stage("cml2cmos input inverter", "xdivider.xconv.oa", "",
          "self-biased through its feedback resistor, which holds it at its own threshold",
          source="xdivider.halfp"),
    Stage("cml2cmos second inverter", "xdivider.xconv.pa", "xdivider.xconv.oa",
          "oa at the inverter's threshold, the cross-coupled partner held as at the crossing"),
    Stage("cml2cmos output inverter", "xdivider.clk", "xdivider.xconv.pa", "pa at the inverter's threshold"),
] + [stage for number in (1, 2, 3) for stage in (
    Stage(f"tspc stage {number} evaluation", f"xdivider.xtspc.qb{number}", f"xdivider.xtspc.eval{number}",
          f"{'clock' if number == 1 else f'q{number - 1}'} held as at the crossing, eval{number} swept to the "
          f"threshold of the eval{number} to qb{number} pair"),
    Stage(f"tspc stage {number} inverter" if number < 3 else "tspc output inverter",
          f"xdivider.xtspc.q{number}" if number < 3 else "fb", f"xdivider.xtspc.qb{number}",
          f"qb{number} at the inverter's threshold"))]
DETECTOR_DN = flop_front("fb", "xfd", "fb") + [
    Stage("pfd fb flop output buffer", "xpfd.xfd.net1", "xpfd.xfd.net5", "slave node at the inverter's threshold"),
    Stage("pfd fb flop output", "xpfd.qd", "xpfd.xfd.net1", "net1 at the inverter's threshold"),
    Stage("pfd DN steering gate", "xpfd.pdt", "xpfd.qd",
          "qd at the NAND's threshold, rstdb high, the keeper's input held as at the crossing"),
    Stage("pfd DN switch driver", "dn", "xpfd.pdt", "pdt at the inverter's threshold, the pump switch as load"),
]


# path transients

def slow_run(corner, state, devices, volts=VOLTS):
    """The bench from its operating point, with coarse steps, until a flat part of the drive about 1 ns before the
    fb edge that the fast run times. Returns (restart time, .ic lines of every node then, CPU seconds).

    fb is high through the reset, falls about 3.8 ns after it and rises 3.2 ns after that, so the run stops at the
    fall and goes on to FAST_LEAD after it.
    """
    path = corner.folder / "path_slow.ic"
    path.unlink(missing_ok=True)
    half = corner.vdd / 2
    circuit = path_circuit(stimuli(corner.vdd, 2 * SLOW_LIMIT), volts=volts)
    deck = f"""{circuit}
{state}
.option klu
.control
stop when v(fb) < {half:.4g}
tran {SLOW_STEP:g} {SLOW_LIMIT:g} 0 {SLOW_STEP:g}
let fell = time[length(time) - 1]
let fb_fell = v(fb)[length(time) - 1]
let restart = (floor((fell + {FAST_LEAD:g} - {DRIVE:g}) / {INPUT_PERIOD:g} - 0.35) + 0.85) * {INPUT_PERIOD:g} + {DRIVE:g}
delete all
stop when time > $&restart
resume
wrnodev {path.name}
let stopped = time[length(time) - 1]
echo "fell = $&fell"
echo "fb_fell = $&fb_fell"
echo "restart = $&stopped"
.endc
"""
    values, _, seconds = spice.run(corner, "path_slow", deck, levels=["spice/divider.spice"])
    if not (values.get("fb_fell", corner.vdd) < half and RELEASE < values.get("fell", 0) < SLOW_LIMIT):
        raise spice.SimulationError("fb did not fall after the reset in the slow run")
    if not abs(values.get("restart", 0) - values["fell"] - FAST_LEAD) < 0.6 * INPUT_PERIOD:
        raise spice.SimulationError("the slow run did not reach its restart time")
    if not path.is_file():
        raise spice.SimulationError("the slow run wrote no state")
    # nodes with no diagonal under KLU (a resistor's inner node, a node between two sources) are left to the
    # operating point, as are the other nodes that a source drives
    resistors = {device.path for device in devices if device.master in ("rppd", "rhigh")}
    driven = {line.split()[1].lower() for line in spice.logical_lines(circuit) if line[0] in "vV"}
    nodes = spice.parse_nodes(path.read_text(errors="replace"))
    lines = "".join(f".ic v({node}) = {value:.10g}\n" for node, value in nodes.items()
                    if node.rpartition(".")[0] not in resistors and node not in driven)
    return values["restart"], lines, seconds


def deck_text(corner):
    return corner.netlist.read_text(errors="replace") + (spice.ROOT / "spice/divider.spice").read_text()


def fast_run(corner, restart, state, saved, volts=VOLTS):
    """The bench from the slow run's state at restart, with FAST_STEP steps, through the reference edge and the fb
    edge until dn is high. Returns ({node: samples} with 'time', CPU seconds)."""
    raw = corner.folder / "path_fast.raw"
    raw.unlink(missing_ok=True)
    circuit = path_circuit(stimuli(corner.vdd, restart + REF_LEAD), shift=restart, volts=volts)
    names = sorted(saved)
    deck = f"""{circuit}
{state}
.option klu
.save {" ".join(f"v({node})" for node in names)}
.control
stop when v(dn) > {0.9 * corner.vdd:.4g}
tran {FAST_STEP:g} {FAST_LIMIT:g} 0 {FAST_STEP:g}
set filetype=ascii
write {raw.name}
let points = length(time)
echo "points = $&points"
.endc
"""
    _, _, seconds = spice.run(corner, "path_fast", deck, levels=["spice/divider.spice"])
    plots = read_raw(raw)
    _, columns, values = plots[0]
    table = {"time": values[:, 0]}
    for column, name in enumerate(columns):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            table[match[1]] = values[:, column]
    missing = [node for node in names if node not in table]
    if columns[0] != "time" or missing:
        raise spice.SimulationError(f"the fast run holds no {missing[0] if missing else 'time'}")
    return table, seconds


def crossings(time, wave, level):
    """(times, slopes) of every crossing of level, in time order, by linear interpolation between samples."""
    above = wave >= level
    index = np.flatnonzero(above[:-1] != above[1:])
    step = time[index + 1] - time[index]
    slope = (wave[index + 1] - wave[index]) / step
    return time[index] + (level - wave[index]) / slope, slope


def stage_wave(table, stage):
    wave = table[stage.output]
    return wave - table[stage.negative] if stage.negative else wave


def traced(table, stages, anchor, forward, level, margin=30e-12):
    """The crossing of each stage in order from anchor: forward, the first after the previous crossing; backward,
    the last before it. Returns [(stage, time, slope)]."""
    found, moment = [], anchor
    for stage in stages:
        times, slopes = crossings(table["time"], stage_wave(table, stage), 0.0 if stage.negative else level)
        pick = np.flatnonzero(times > moment - margin) if forward else np.flatnonzero(times < moment + margin)
        if pick.size == 0:
            raise spice.SimulationError(f"no crossing of {stage.name} {'after' if forward else 'before'} "
                                        f"{moment * 1e9:.3f} ns in the fast run")
        index = pick[0] if forward else pick[-1]
        found.append((stage, float(times[index]), float(slopes[index])))
        moment = times[index]
    return found


def anchor(table, node, level):
    times, slopes = crossings(table["time"], table[node], level)
    rising = times[slopes > 0]
    if rising.size != 1:
        raise spice.SimulationError(f"the fast run has {rising.size} rising edges of {node}, not one")
    return float(rising[0])


# stage noise

def local(number, node):
    return "0" if node == "0" else f"s{number}_{node.replace('.', '_')}"


def deck_name(number, device):
    """A stage deck's instance name for a device, without the dots and brackets that ngspice's vector names refuse."""
    return f"x{number}_" + re.sub(r"[.\[\]]", "_", device.path)


def stage_circuit(number, stage, network, values):
    """The stage's own devices and loads with every node outside the stage held at its value in values.

    Returns (deck lines, {held node: source name}, noise names of its npn13G2 thermal-node resistors)."""
    nodes, own, loads = network
    lines = [f"* {stage.name}"]
    for device in own + loads:
        name = deck_name(number, device)
        lines.append(" ".join([name, *(local(number, node) for node in device.nodes), device.master,
                               *device.parameters]))
    held = sorted({node for device in own + loads for node in device.nodes} - nodes - {"0"})
    if (stage.adjust or stage.source) not in held:
        raise spice.SimulationError(f"{stage.adjust or stage.source} is no input of {stage.name}")
    sources = {}
    for index, node in enumerate(held):
        sources[node] = f"v{number}_{index}"
        ac = " ac 1" if node == (stage.adjust or stage.source) else ""
        lines.append(f"{sources[node]} {local(number, node)} 0 dc {values[node]:.10g}{ac}")
    lines += [f".nodeset v({local(number, node)}) = {values[node]:.10g}" for node in sorted(nodes)]
    thermal = [f"onoise_r.{deck_name(number, device)}.rt" for device in own + loads
               if device.master.startswith("npn13g2")]
    return "\n".join(lines), sources, thermal


def output_of(number, stage):
    if stage.negative:
        return f"v({local(number, stage.output)}, {local(number, stage.negative)})"
    return f"v({local(number, stage.output)})"


def outputs(session, stages, settings):
    """Stage outputs {number: volts} at one operating point, with the swept sources at settings {source: volts}."""
    commands = [f"alter {source} dc = {volts:.10g}" for source, volts in settings.items()] + ["op"]
    for number, stage in stages.items():
        difference = f"v({local(number, stage.output)})"
        if stage.negative:
            difference += f" - v({local(number, stage.negative)})"
        commands += [f"let out{number} = {difference}", f'echo "out{number} = $&out{number}"']
    values, seconds = session.command("\n".join(commands + ["destroy all"]))
    try:
        return {number: values[f"out{number}"] for number in stages}, seconds
    except KeyError as missing:
        raise spice.SimulationError(f"the stage run printed no {missing.args[0]}") from None


def thresholds(session, stages, sources, ranges, levels, tolerance=1e-4, rounds=40):
    """Set every swept input at once, by regula falsi (Illinois), until each stage's output sits at its level.

    Returns ({number: volts}, {number: output}, CPU seconds). Raises when an output has no crossing in its range or
    jumps across its level.
    """
    swept = {number: stage for number, stage in stages.items() if stage.adjust}

    def errors(settings):
        found, spent = outputs(session, stages, {sources[number][swept[number].adjust]: volts
                                                 for number, volts in settings.items()})
        return found, {number: found[number] - levels[number] for number in swept}, spent

    low = {number: ranges[number][0] for number in swept}
    high = {number: ranges[number][1] for number in swept}
    found, low_error, seconds = errors(low)
    _, high_error, more = errors(high)
    seconds += more
    for number, stage in swept.items():
        if low_error[number] * high_error[number] >= 0:
            raise spice.SimulationError(f"{stage.name} does not cross {levels[number]:.3f} V as "
                                        f"{stage.adjust} moves over {low[number]:.3f} to {high[number]:.3f} V")
    middle, error = dict(low), dict(low_error)
    for _ in range(rounds):
        if all(abs(error[number]) < tolerance for number in swept):
            break
        middle = {number: (low[number] * high_error[number] - high[number] * low_error[number])
                  / (high_error[number] - low_error[number]) for number in swept}
        found, error, more = errors(middle)
        seconds += more
        for number in swept:
            if error[number] * high_error[number] < 0:
                low[number], low_error[number] = high[number], high_error[number]
            else:
                low_error[number] /= 2
            high[number], high_error[number] = middle[number], error[number]
    for number, stage in swept.items():
        if abs(error[number]) > 20 * tolerance:
            raise spice.SimulationError(f"{stage.name} jumps across its threshold: {found[number]:.4f} V where "
                                        f"its input converged")
    return middle, found, seconds


def stage_noise(corner, name, crossed, networks, table, levels, ranges):
    """Noise at the crossing bias point of each stage of crossed [(number, stage, moment)], all in one deck that
    one ngspice process holds. Returns ({number: (frequency, density, swept input, output)}, CPU seconds)."""
    parts, sources, thermal, numbered = [], {}, {}, {}
    for number, stage, moment in crossed:
        values = {node: float(np.interp(moment, table["time"], table[node])) for node in table if node != "time"}
        text, sources[number], thermal[number] = stage_circuit(number, stage, networks[stage], values)
        parts.append(text)
        numbered[number] = stage
    deck = spice.write_deck(corner, name, "\n\n".join(parts) + "\n", levels=[])
    found = {}
    with spice.Session(corner.folder, name, deck.read_text()) as session:
        settings, rests, seconds = thresholds(session, numbered, sources, ranges, levels)
        for number, stage in numbered.items():
            raw = corner.folder / f"{name}_{number}.raw"
            raw.unlink(missing_ok=True)
            source = sources[number][stage.adjust or stage.source]
            _, more = session.command(f"""noise {output_of(number, stage)} {source} {EDGE_SWEEP} 1
setplot noise1
set filetype=ascii
write {raw.name} onoise_spectrum {" ".join(thermal[number])}
destroy all""")
            seconds += more
            frequency, names, values = noise_plot(raw)
            density = values[:, names.index("onoise_spectrum")] ** 2
            density = density - sum(values[:, names.index(column)] ** 2 for column in thermal[number])
            found[number] = (frequency, density, settings.get(number, math.nan), rests[number])
    return found, seconds


def edge_noise(corner, state, volts=VOLTS):
    """rms time noise that each switching stage of the reference and feedback paths adds to its edge, up to the
    detector's outputs that drive the pump's switches (upb and dn).

    The edges and their slopes come from a transient of the receiver, divider, detector and pump with real edges
    and loads. Each stage is then cut out of the netlist (its channel-connected devices and its loads), every other
    node held at its value at the stage's crossing, and its input set so that its output sits at its threshold
    (half vdd, or zero for the differential latch). Its output noise over EDGE_BAND over the slope gives sigma.
    Returns {"stages": [...], "reference": s, "feedback": s, "cpu_seconds": s}, each stage with name, path, output,
    bias, crossing (s), slope (V/s), level (V), input (V), noise_rms (V), sigma (s), frequency and density.
    """
    level = corner.vdd / 2
    devices = flatten(deck_text(corner), path_circuit(stimuli(corner.vdd, 2 * SLOW_LIMIT), volts=volts))
    stages = RECEIVER + DETECTOR_UP + DIVIDER + DETECTOR_DN
    networks = {stage: stage_network(devices, [stage.output] + ([stage.negative] if stage.negative else []))
                for stage in stages}
    saved = {"ref_in", "fb", "dn"}
    for nodes, own, loads in networks.values():
        saved |= nodes | {node for device in own + loads for node in device.nodes}
    saved.discard("0")

    restart, start_lines, seconds = slow_run(corner, state, devices, volts)
    table, more = fast_run(corner, restart, start_lines, saved, volts)
    seconds += more
    feedback = anchor(table, "fb", level)
    crossed = (traced(table, RECEIVER + DETECTOR_UP, anchor(table, "ref_in", level), True, level)
               + traced(table, DIVIDER[::-1], feedback, False, level)[::-1]
               + traced(table, DETECTOR_DN, feedback, True, level))

    levels, ranges, groups = {}, {}, {"edge_cmos": [], "edge_cml": []}
    for number, (stage, moment, _) in enumerate(crossed):
        levels[number] = 0.0 if stage.negative else level
        if stage.negative:
            swing = table[stage.adjust]
            span = float(np.ptp(swing))
            ranges[number] = (float(swing.min()) - 0.1 * span, float(swing.max()) + 0.1 * span)
        elif stage.adjust:
            ranges[number] = (-0.05 * corner.vdd, 1.05 * corner.vdd)
        _, own, loads = networks[stage]
        bipolar = any(device.master.startswith("npn13g2") for device in own + loads)
        # every operating point of a deck with npn13G2 at 125 C or -40 C goes through gmin stepping, so the CML
        # stages get a deck of their own and the CMOS stages solve quickly
        groups["edge_cml" if bipolar else "edge_cmos"].append((number, stage, moment))
    noise = {}
    for name, members in groups.items():
        if members:
            found, more = stage_noise(corner, name, members, networks, table, levels, ranges)
            noise.update(found)
            seconds += more

    results = []
    for number, (stage, moment, slope) in enumerate(crossed):
        frequency, density, swept, rest = noise[number]
        crossing_level = levels[number]
        if not stage.adjust:
            # a self-biased stage is timed where it crosses its own resting level
            crossing_level = rest
            times, slopes = crossings(table["time"], stage_wave(table, stage), rest)
            if times.size == 0:
                raise spice.SimulationError(f"{stage.name} never crosses its resting level")
            nearest = int(np.argmin(np.abs(times - moment)))
            moment, slope = float(times[nearest]), float(slopes[nearest])
        results.append({"name": stage.name, "output": stage.output, "bias": stage.bias,
                        "path": "reference" if stage in RECEIVER + DETECTOR_UP else "feedback",
                        "crossing": moment + restart, "slope": slope, "level": crossing_level, "input": swept,
                        "noise_rms": math.sqrt(band_integral(frequency, density, *EDGE_BAND)),
                        "sigma": edge_jitter(frequency, density, slope), "frequency": frequency,
                        "density": density})
    total = {path: math.sqrt(sum(result["sigma"] ** 2 for result in results if result["path"] == path))
             for path in ("reference", "feedback")}
    return {"stages": results, **total, "cpu_seconds": seconds}


# phase buffers

# the ring's thermal nodes settle over about 60 cycles from its operating point, and its edges are timed at 200
# steps a cycle
RING_PERIOD = 400e-12
RING_SETTLE_CYCLES = 60
RING_SETTLE_STEPS = 50
RING_STEPS = 200
RING_FAST_CYCLES = 2.5
# the buffers share the ring's switched supply, which bounds each buffer's own network
BUFFER_RAILS = RAILS + ("xring.vccs",)
# buffer k takes ring stage (k mod 4) + 1, crossed from k = 4 on
PHASE_BUFFERS = [Stage(f"phase buffer {k}", f"ph_p{k}", f"xring.s{k % 4 + 1}{'pn'[k // 4]}",
                       "the other input, the tail bias and the switched supply held as at the crossing, this input "
                       "swept to balance the outputs", negative=f"ph_n{k}") for k in range(8)]


def first_rising(time, wave, after, name="the wave"):
    """(time, slope) of the first rising zero crossing of wave after a moment."""
    times, slopes = crossings(np.asarray(time, dtype=float), np.asarray(wave, dtype=float), 0.0)
    rising = np.flatnonzero((slopes > 0) & (times > after))
    if rising.size == 0:
        raise spice.SimulationError(f"{name} has no rising edge after {after * 1e12:.1f} ps")
    return float(times[rising[0]]), float(slopes[rising[0]])


def phase_buffer_noise(corner, state, code, volts, vmid, period=RING_PERIOD):
    """rms time noise that each phase buffer adds to the rising edge of its own output (ph_pK - ph_nK) with its
    sampler load, the ring at band code and vctrl volts, with vmid held on the preset's capacitors at vmid volts.

    A slow run from the operating point lets the ring's thermal nodes settle, and a fast run from its state gives
    each output's crossing and slope. Each buffer is then cut out of the ring level with its sampler loads, every
    other node held at its value at the crossing, and its positive input set so that the outputs balance. Its
    differential output noise over EDGE_BAND over the slope gives sigma. The ring's own noise at the buffer inputs
    is left to the ring's estimate, because the inputs are held. Returns {"stages": [...], "sigma": the largest of
    the buffers, "cpu_seconds": s}, each stage with name, output, bias, crossing (s), slope (V/s), input (V),
    noise_rms (V), sigma (s), frequency and density.
    """
    held = spice.held_vmid(corner.netlist.read_text(), vmid)
    text = corner.netlist.read_text() + (spice.ROOT / "spice/ring.spice").read_text()

    # slow run
    setting = spice.RingRun(code, volts, period / RING_SETTLE_STEPS, spice.KICK + RING_SETTLE_CYCLES * period, state,
                            ladder=False, held=held)
    table, seconds = spice.ring_run(corner, setting)
    edges = spice.ring_edges(table, start=spice.KICK + 0.7 * RING_SETTLE_CYCLES * period)
    if edges.size < 4:
        raise spice.SimulationError("the ring does not run in the phase buffers' slow run")
    period = float(np.mean(np.diff(edges[-4:])))
    body = spice.ring_body(setting)
    running = spice.ring_state(corner, spice.bench_devices(text, body), spice.idle_devices(text, body))

    # each buffer's own devices and loads
    devices = [device for device in flatten(text, spice.ring_circuit(setting))
               if device.path.startswith(("xring.xph", "xload_"))]
    networks = {stage: stage_network(devices, [stage.output, stage.negative], BUFFER_RAILS) for stage in PHASE_BUFFERS}
    saved = set()
    for nodes, own, loads in networks.values():
        saved |= nodes | {node for device in own + loads for node in device.nodes}
    saved.discard("0")

    # fast run
    free = "\n".join(line for line in held.splitlines() if not line.startswith(".ic"))
    fast = spice.RingRun(code, volts, period / RING_STEPS, RING_FAST_CYCLES * period, running, kick=False,
                         probes=tuple(sorted(saved)), ladder=False, held=free)
    table, more = spice.ring_run(corner, fast)
    seconds += more
    crossed, slopes, ranges = [], {}, {}
    for number, stage in enumerate(PHASE_BUFFERS):
        moment, slopes[number] = first_rising(table["time"], stage_wave(table, stage), period, stage.name)
        crossed.append((number, stage, moment))
        swing = table[stage.adjust]
        span = float(np.ptp(swing))
        ranges[number] = (float(swing.min()) - 0.1 * span, float(swing.max()) + 0.1 * span)

    noise, more = stage_noise(corner, "phase_buffers", crossed, networks, table,
                              {number: 0.0 for number, _, _ in crossed}, ranges)
    seconds += more
    results = []
    for number, stage, moment in crossed:
        frequency, density, swept, _ = noise[number]
        results.append({"name": stage.name, "output": stage.output, "bias": stage.bias, "crossing": moment,
                        "slope": slopes[number], "input": swept,
                        "noise_rms": math.sqrt(band_integral(frequency, density, *EDGE_BAND)),
                        "sigma": edge_jitter(frequency, density, slopes[number]), "frequency": frequency,
                        "density": density})
    return {"stages": results, "sigma": measure.worst(result["sigma"] for result in results),
            "cpu_seconds": seconds}
