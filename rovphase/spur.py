"""Reference spur of the locked loop: the vctrl ripple that the detector and the pump leave at the reference
frequency, at the static phase offset where the pump and the preset's leakage put no net charge on vctrl in a
cycle."""

import dataclasses
import math

import numpy as np

from rovphase import measure as measures, settling, spice

F_REF = settling.F_REF
PERIOD = settling.PERIOD
RISE = settling.RISE
KIT = ["sg13g2_tiehi", "sg13g2_tielo"]
# at this step the net charge a cycle lies within about 20 aC of that at 2.5 ps, varying with the skew, and the
# ripple within 1%
STEP = 10e-12
# ref rises a quarter period into every cycle, so that cycles, and runs, begin and end between pulses
EDGE = PERIOD / 4
# cycles before the charge is read in the first run and in later runs, and cycles read
SETTLE = 3
CHANGE = 1
CYCLES = 3
# another run while the residual charge exceeds RESIDUAL times Icp over 1 ps, up to RUNS, and no figures beyond LIMIT
RESIDUAL = 0.03
LIMIT = 1.0
RUNS = 3
WAVES = ["vctrl", "pump", "preset", "up", "dn"]
SAMPLES_PER_CYCLE = 16


@dataclasses.dataclass
class Spur:
    amplitude: float
    offset: float
    charge: float
    up_width: float
    dn_width: float
    seconds: float
    runs: int
    leak: float


def spur_dbc(kvco_hz_per_v, amplitude_v, f_ref=F_REF):
    """Sideband over carrier of a ripple of this amplitude on vctrl, narrowband FM."""
    for name, value in (("Kvco", kvco_hz_per_v), ("ripple amplitude", amplitude_v), ("reference frequency", f_ref)):
        if not (isinstance(value, (int, float, np.floating, np.integer)) and math.isfinite(value) and value > 0):
            raise measures.MeasurementError(f"the {name} must be positive and finite, not {value}")
    return 20 * math.log10(kvco_hz_per_v * amplitude_v / (2 * f_ref))


def _span(time, value, start, stop):
    """Samples inside [start, stop], with values interpolated at both ends."""
    time, value = measures._checked(time, value)
    slack = 1e-9 * (time[-1] - time[0])
    start = time[0] if time[0] - slack <= start < time[0] else start
    stop = time[-1] if time[-1] < stop <= time[-1] + slack else stop
    if not (time[0] <= start < stop <= time[-1]):
        raise measures.MeasurementError(f"{start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, value)
    return (np.concatenate([[start], time[inside], [stop]]),
            np.concatenate([ends[:1], value[inside], ends[1:]]))


def _last_cycles(time, frequency, cycles):
    time = np.asarray(time, dtype=float)
    if not (math.isfinite(frequency) and frequency > 0):
        raise measures.MeasurementError(f"a frequency of {frequency} Hz")
    whole = math.floor((time[-1] - time[0]) * frequency * (1 + 1e-9)) if time.size > 1 else 0
    cycles = whole if cycles is None else cycles
    if cycles < 1 or cycles > whole:
        raise measures.MeasurementError(f"the record holds {whole} whole cycles, {cycles} asked for")
    return time[-1] - cycles / frequency, time[-1], cycles


def integral(time, value, start, stop):
    """Integral over [start, stop] of the waveform between its samples taken as straight lines."""
    time, value = _span(time, value, start, stop)
    return float(np.trapezoid(value, time))


def time_above(time, value, threshold, start, stop):
    """Time inside [start, stop] that the waveform, straight between samples, spends above threshold."""
    time, value = _span(time, value, start, stop)
    low, high = value[:-1] - threshold, value[1:] - threshold
    width = np.diff(time)
    above = np.where((low > 0) & (high > 0), width, 0.0)
    crossing = (low > 0) != (high > 0)
    share = np.where(crossing, np.maximum(low, high) / np.where(crossing, np.abs(high - low), 1.0), 0.0)
    return float(np.sum(above + share * width))


def cycle_charges(time, current, stop, cycles, frequency=F_REF):
    """Charge of each of the last cycles before stop, oldest first."""
    edges = stop - np.arange(cycles, -1, -1) / frequency
    return np.array([integral(time, current, begin, end) for begin, end in zip(edges[:-1], edges[1:])])


def ripple_amplitude(time, value, frequency=F_REF, cycles=None):
    """Amplitude of the component at frequency over the whole cycles at the end of the record, its straight-line
    trend removed.

    The trend comes from the line through the mean of each cycle, which a periodic waveform leaves exact, because a
    least-squares line through the samples would take up part of the tone. Samples may be uneven, as a transient
    gives them.
    """
    time, value = measures._checked(time, value)
    start, stop, cycles = _last_cycles(time, frequency, cycles)
    if cycles < 2:
        raise measures.MeasurementError("the trend needs two or more whole cycles")
    time, value = _span(time, value, start, stop)
    if time.size < SAMPLES_PER_CYCLE * cycles:
        raise measures.MeasurementError(f"{time.size} samples over {cycles} cycles are too few")
    if not np.all(np.diff(time) < 1 / (4 * frequency)):
        raise measures.MeasurementError("a gap between samples spans a quarter cycle")

    # trend
    bounds = start + np.arange(cycles + 1) / frequency
    bounds[-1] = stop
    means = np.array([integral(time, value, begin, end) * frequency for begin, end in zip(bounds[:-1], bounds[1:])])
    slope = np.polyfit((bounds[:-1] + bounds[1:]) / 2, means, 1)[0]
    flat = value - slope * (time - start)

    # component at frequency, integrated exactly between samples, because on uneven samples a trapezoid rule turns
    # part of the offset into the tone
    flat = flat - np.mean(flat)
    omega = 2 * np.pi * frequency
    keep = np.flatnonzero(np.diff(time) > 0)
    turn = np.exp(-1j * omega * (time - start))
    slopes = (flat[keep + 1] - flat[keep]) / (time[keep + 1] - time[keep])
    total = 1j * (flat[-1] * turn[-1] - flat[0] * turn[0]) / omega
    total += np.sum(slopes * (turn[keep + 1] - turn[keep])) / omega ** 2
    return float(2 * abs(total) / (stop - start))


def nearest_tap(volts):
    code = round((volts - settling.TAP_LOW) / (settling.TAP_HIGH - settling.TAP_LOW) * (settling.TAPS - 1))
    return int(min(max(code, 0), settling.TAPS - 1))


def clock(name, vdd, delay):
    return (f"v{name} {name}_src 0 pulse(0 {vdd:g} {delay:.6e} {RISE:g} {RISE:g} {PERIOD / 2 - RISE:.6e} {PERIOD:g})\n"
            f"xr{name} {name}_src {name} 0 rppd w=2e-6 l=1.5e-6 b=0 m=1")


def opening(netlist, state, volts):
    """.ic lines of a first run: the bias core from start.bias_state, vctrl and every loop filter capacitor at the
    lock voltage, and the detector held in reset through the operating point so that neither pump branch starts on."""
    capacitors = settling.capacitor_states(netlist, "loop_filter", "xfilter", volts)
    return f"""{state.rstrip()}
.ic v(vctrl)={volts:.6f} v(xfilter.zero)={volts:.6f}
{capacitors}
.ic v(xpfd.rstb)=0
"""


def body(name, vdd, volts, skew, cycles, start, gate, tap=None, step=STEP):
    """Bias, detector, pump, loop filter and preset of pll_core at vctrl = volts, for some reference cycles with fb
    lagging ref by skew, with the fine pair's gate capacitance (F) of ring_tune on vctrl.

    start holds the .ic lines of the run (opening, or continued from a run before). The run writes NAME_waves.txt
    and its final state NAME_state.ic.
    """
    if not (math.isfinite(volts) and 0.2 < volts < 1.0):
        raise spice.SimulationError(f"a lock voltage of {volts} V is outside the tuning range")
    if not (math.isfinite(skew) and abs(skew) < EDGE / 2):
        raise spice.SimulationError(f"a skew of {skew} s is not a static offset")
    if not (math.isfinite(gate) and 0 < gate < 5e-12):
        raise spice.SimulationError(f"a gate capacitance of {gate} F is not the fine pair's")
    tap = nearest_tap(volts) if tap is None else tap
    high = ["bias_en", "cp_en", *(f"preset{bit}" for bit in range(4) if tap >> bit & 1)]
    low = ["div_rst", "hold", *(f"preset{bit}" for bit in range(4) if not tap >> bit & 1)]
    nets = {**{pin: "tie_high" for pin in high}, **{pin: "tie_low" for pin in low}}
    preset = " ".join(nets[f"preset{bit}"] for bit in range(4))
    return f"""
xbias vcc vdd 0 {nets["bias_en"]} vbn icp_ref icmp_ref bias
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}

* control inputs
xtie_high tie_high vdd 0 sg13g2_tiehi
xtie_low tie_low vdd 0 sg13g2_tielo

* reference and feedback with real edges through rppd source resistances
{clock("ref", vdd, EDGE)}
{clock("fb", vdd, EDGE + skew)}

* detector, pump, filter and preset as in pll_core, the pump and the preset metered into vctrl
xpfd vdd 0 ref fb up upb dn dnb {nets["div_rst"]} pfd
xpump vdd 0 icp_ref {nets["cp_en"]} up upb dn dnb pump_out charge_pump
vpump pump_out vctrl 0
xfilter vctrl 0 loop_filter
xpreset vdd 0 icmp_ref {nets["hold"]} {preset} preset_out vmid cmp_out filter_preset
vpreset preset_out vctrl 0
xring_gate vctrl 0 cparasitic C={gate:.6g}

{settling.WIRES}

{start.rstrip()}

.save v(vctrl) i(vpump) i(vpreset) v(up) v(dn)
* as in the pump bench, a charge tolerance tighter than the default, which left the net charge a cycle 15 aC from
* that of 5 ps steps at tt
.option klu chgtol=1e-15
.tran {step:g} {cycles * PERIOD:.6e} 0 {step:g}

.control
set norefvalue
run
wrdata {name}_waves.txt v(vctrl) i(vpump) i(vpreset) v(up) v(dn)
wrnodev {name}_state.ic
let points = length(time)
echo "points = $&points"
.endc
"""


def continued(corner, name):
    """.ic lines of the final state of run NAME, on the nodes of its transistors and capacitors.

    Nodes that only resistors and sources reach, such as those inside the preset's ladder, are left to the operating
    point, because under KLU they have no diagonal for an .ic to use. They hold no charge but the resistors' own.
    """
    deck = (corner.folder / f"{name}.sp").read_text()
    path = corner.folder / f"{name}_state.ic"
    if not path.is_file():
        raise spice.SimulationError(f"{name} wrote no state")
    nodes = spice.parse_nodes(path.read_text(errors="replace"))
    bench = deck[deck.index("\nxbias "):]
    held = set()
    for line in spice.logical_lines(bench):
        if line[0] in "xX":
            for device, master, terminals in spice.leaf_devices(deck, line):
                if not master.startswith(("rppd", "rhigh", "rsil")):
                    held.update([device, *terminals])
    driven = {words[1] for words in map(str.split, spice.logical_lines(bench.lower()))
              if words[0][0] == "v" and words[2] == "0"}
    return "".join(f".ic v({node}) = {value:.10g}\n" for node, value in nodes.items()
                   if (node in held or node.rpartition(".")[0] in held) and node not in driven)


@dataclasses.dataclass
class Run:
    skew: float
    charges: np.ndarray
    table: dict
    seconds: float
    leaks: np.ndarray

    @property
    def charge(self):
        """Mean net charge a cycle over the last cycles."""
        return float(np.mean(self.charges[-CYCLES:]))

    @property
    def leak(self):
        """Mean charge a cycle from the preset over the last cycles."""
        return float(np.mean(self.leaks[-CYCLES:]))


def simulate(corner, name, volts, skew, cycles, start, gate, tap=None, step=STEP):
    """One run, recorded in spur_runs.txt. Returns its skew, the net charge of each cycle, its waveforms, CPU
    seconds and the preset's charge of each cycle."""
    (corner.folder / f"{name}_waves.txt").unlink(missing_ok=True)
    (corner.folder / f"{name}_state.ic").unlink(missing_ok=True)
    _, _, seconds = spice.run(corner, name, body(name, corner.vdd, volts, skew, cycles, start, gate, tap, step), levels=[],
                              kit=KIT)
    table = spice.read_table(corner.folder / f"{name}_waves.txt", WAVES)
    stop = cycles * PERIOD
    if not table["time"][-1] >= stop * (1 - 1e-9):
        raise spice.SimulationError(f"{name} stopped at {table['time'][-1]:.4g} s, short of {stop:.4g} s")
    for wave in WAVES:
        if not np.all(np.isfinite(table[wave])):
            raise spice.SimulationError(f"{name}: {wave} is not finite")
    charges = cycle_charges(table["time"], table["pump"] + table["preset"], table["time"][-1], cycles)
    leaks = cycle_charges(table["time"], table["preset"], table["time"][-1], cycles)
    with open(corner.folder / "spur_runs.txt", "a") as record:
        record.write(f"{name} skew {skew * 1e12:.4f} ps cycles {cycles} charge "
                     f"{' '.join(f'{charge * 1e18:.2f}' for charge in charges)} aC preset {leaks[-1] * 1e18:.2f} aC "
                     f"cpu {seconds:.1f}\n")
    return Run(skew, charges, table, seconds, leaks)


def widths(table, vdd, cycles=CYCLES):
    """Mean time a cycle that up and dn spend above vdd/2 over the last cycles. Raises unless every cycle holds
    a pulse on both."""
    stop = table["time"][-1]
    found = []
    for wave in ("up", "dn"):
        each = [time_above(table["time"], table[wave], vdd / 2, stop - (index + 1) * PERIOD, stop - index * PERIOD)
                for index in range(cycles)]
        if not all(0 < width < PERIOD / 2 for width in each):
            raise measures.MeasurementError(f"{wave} does not pulse once a cycle: "
                                           f"{', '.join(f'{width * 1e12:.0f}' for width in each)} ps")
        found.append(float(np.mean(each)))
    return found


def next_skew(runs, icp):
    """Skew for the run after these: on the line through the last run and the nearest run of opposite charge, or
    the last skew corrected by its charge over icp while every charge has the same sign."""
    last = runs[-1]
    opposite = [run for run in runs if run.charge * last.charge < 0]
    if not opposite:
        return last.skew - last.charge / icp
    other = min(opposite, key=lambda run: abs(run.skew - last.skew))
    return last.skew - last.charge * (last.skew - other.skew) / (last.charge - other.charge)


def measure(corner, state, volts, icp, gate, tap=None, settle=SETTLE, step=STEP):
    """Static offset, residual net charge on vctrl, the preset's share of it, pulse widths and ripple at the lock
    voltage volts. icp is the pump current, gate the fine pair's gate capacitance on vctrl, and state holds the bias core's .ic lines for instance xbias.

    The first run, at zero skew, settles for some cycles before its charge is read. Each later run continues from
    the state of the run before at the skew of next_skew. Once the charge has changed sign the skew comes from the
    runs on either side, because the charge grows faster than icp times the skew (by about 15% at tt).
    """
    if not (math.isfinite(icp) and 1e-6 < icp < 1e-3):
        raise measures.MeasurementError(f"a pump current of {icp} A")
    opened = opening(corner.netlist.read_text(), state, volts)
    runs = [simulate(corner, "spur_1", volts, 0.0, settle + CYCLES, opened, gate, tap, step)]
    while len(runs) < RUNS and (len(runs) == 1 or abs(runs[-1].charge) > RESIDUAL * icp * 1e-12):
        start = continued(corner, f"spur_{len(runs)}")
        runs.append(simulate(corner, f"spur_{len(runs) + 1}", volts, next_skew(runs, icp), CHANGE + CYCLES, start,
                             gate, tap, step))

    last = runs[-1]
    if abs(last.charge) > LIMIT * icp * 1e-12:
        raise measures.MeasurementError(f"{len(runs)} runs leave {last.charge * 1e18:.2f} aC a cycle, "
                                        f"{last.charge / icp * 1e12:.3f} ps of offset")
    up, dn = widths(last.table, corner.vdd)
    amplitude = ripple_amplitude(last.table["time"], last.table["vctrl"], F_REF, CYCLES)
    return Spur(amplitude, last.skew, last.charge, up, dn, sum(run.seconds for run in runs), len(runs), last.leak)
