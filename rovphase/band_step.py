"""Band steps of ring_tune on transistors, and the ring frequency that the search counts after each of them.

ring_tune runs on the bias cell with the ring's tails as its load and vctrl held by filter_preset, as during the
search. The ring's frequency follows the share of the tail current that the interpolating tails carry, so a share
read during a step is turned into a frequency through the shares and ring frequencies of the settled codes."""

import dataclasses
import sys

import numpy as np

from rovphase import measure, relock, spice

TAILS = "ring_tails"
LINES = ("vb_main", "vb_interp")
# the first trial of the search either way and a one-code step, then the whole range both ways
SEARCH_STEPS = ((8, 12), (8, 4), (8, 9))
RANGE_STEPS = ((0, 15), (15, 0))
POWERUP_CODE = 8
# the search holds vctrl at the tap below vmid as each count window opens
SEARCH_TAP = 7
# locked rises at these codes, for the step that the bypasses' charge leaves on the filters
LOCK_CODES = (0, 8, 15)
DELAY = 10e-9
EDGE = 0.2e-9
STEP = 2e-9
WAVES = ("main", "interp", "gm", "gi", "vctrl", "vmid")
VECTORS = "i(vmain) i(vinterp) v(xtune.gm) v(xtune.gi) v(vctrl) v(vmid)"


def tails(netlist):
    """The ring's tails from ring_core in netlist, as a subcircuit ring_tails (cmain cinterp vss vb_main vb_interp).

    Every npn13G2 whose base is on a tail line is kept with the resistors below it and every capacitance on the
    lines, a capacitance to a dropped node going to vss. On each tail's collector the conducting side of its switching
    pair stands as diode-connected instances of the same devices, so the collectors sit a Vbe below the supply as in
    the running ring. The main tails draw from cmain and the interpolating tails from cinterp."""
    cells = spice.subcircuits(netlist)
    if "ring_core" not in cells:
        raise spice.SimulationError("the netlist has no ring_core")
    ports, body = cells["ring_core"]
    if not all(line in ports for line in LINES):
        raise spice.SimulationError("ring_core has no tail lines vb_main and vb_interp")
    devices = [(words, *spice.instance_parts(words)) for words in body]

    found, collectors, emitters = [], {}, set()
    for words, nodes, master in devices:
        if master.startswith("npn13g2") and len(nodes) >= 3 and nodes[1] in LINES:
            found.append(words)
            collectors.setdefault(nodes[0], nodes[1])
            emitters.add(nodes[2])
    if set(collectors.values()) != set(LINES):
        raise spice.SimulationError("ring_core's tails do not use both tail lines")

    # emitter resistors down to vss
    reached, resistors, grown = set(emitters), [], True
    while grown:
        grown = False
        for words, nodes, master in devices:
            if master.startswith("rppd") and words not in resistors and set(nodes[:2]) & reached:
                resistors.append(words)
                reached.update(node for node in nodes[:2] if node != "vss")
                grown = True
    if not any("vss" in words[1:3] for words in resistors):
        raise spice.SimulationError("the tails' emitter resistors do not reach vss")

    known = reached | set(collectors) | set(LINES) | {"vss"}
    capacitors = []
    for words, nodes, master in devices:
        if words[0].startswith("c") and set(nodes[:2]) & set(LINES):
            ends = [node if node in known else "vss" for node in nodes[:2]]
            if ends[0] != ends[1]:
                capacitors.append(" ".join([words[0], *ends, *words[3:]]))

    # conducting pair sides
    sides = {}
    for words, nodes, master in devices:
        if master.startswith("npn13g2") and len(nodes) >= 3 and nodes[2] in collectors and nodes[1] not in LINES:
            sides.setdefault(nodes[2], {}).setdefault(nodes[1], []).append(words)
    lines = [f".subckt {TAILS} cmain cinterp vss vb_main vb_interp"]
    for collector, line in collectors.items():
        if collector not in sides:
            raise spice.SimulationError(f"no switching pair sits on the tail collector {collector}")
        top = "cmain" if line == "vb_main" else "cinterp"
        for index, words in enumerate(max(sides[collector].values(), key=len)):
            nodes, master = spice.instance_parts(words)
            lines.append(" ".join([f"xpair_{collector}_{index}", top, top, collector, *nodes[3:], master,
                                   *words[len(nodes) + 2:]]))
    lines += [" ".join(words) for words in found + resistors] + capacitors + [f".ends {TAILS}"]
    return "\n".join(lines) + "\n"


def bits(start=DELAY):
    """Band bit sources that step from the levels of parameters fromN to those of toN at start."""
    lines = [f".param {' '.join(f'from{bit}=0 to{bit}=0' for bit in range(4))} rise=0"]
    for bit in range(4):
        lines.append(f"vb{bit} band{bit} 0 pwl(0 {{vdd * from{bit}}} {start:g} {{vdd * from{bit}}} "
                     f"{start + EDGE:g} {{vdd * to{bit}}})")
    return "\n".join(lines)


def code_parameters(code, after, rise=0):
    """alterparam lines, one a parameter, for a step from code to after, with locked rising if rise is 1."""
    lines = [f"alterparam from{bit}={code >> bit & 1}\nalterparam to{bit}={after >> bit & 1}" for bit in range(4)]
    return "\n".join(lines + [f"alterparam rise={rise}"])


def circuit(sequence, powerup=False, tap=SEARCH_TAP):
    """ring_tune on the bias cell with the ring's tails, and vctrl held by filter_preset at tap with the loop filter
    on it. With powerup, the bias is enabled after the operating point and ring_tune a bias wait later.

    Nothing here oscillates, and trapezoidal steps of 1 and 2 ns rang on the npn13G2 thermal nodes (the tail
    currents 0.5 us after ring_en at ff differed by 2.5%), so these decks integrate with gear, whose 1 and 2 ns steps
    agree within 0.01%."""
    if powerup:
        ring_start = DELAY + sequence.bias_wait * relock.CLOCK
        enables = (f"vbias_en bias_en 0 pwl(0 0 {DELAY:g} 0 {DELAY + EDGE:g} {{vdd}})\n"
                   f"vring_en ring_en 0 pwl(0 0 {ring_start:g} 0 {ring_start + EDGE:g} {{vdd}})")
    else:
        enables = "vbias_en bias_en 0 {vdd}\nvring_en ring_en 0 {vdd}"
    preset = "\n".join(f"vpreset{bit} preset{bit} 0 {{vdd * {tap >> bit & 1}}}" for bit in range(4))
    return f"""
xbias vcc vdd 0 bias_en vbn icp_ref icmp_ref bias
vicp vdd icp_ref 0
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}
{enables}

{bits()}
vlocked locked 0 pwl(0 0 {DELAY:g} 0 {DELAY + EDGE:g} {{vdd * rise}})

xpreset vdd 0 icmp_ref hold preset0 preset1 preset2 preset3 vctrl vmid cmp_out filter_preset
xfilter vctrl 0 loop_filter
vhold hold 0 {{vdd}}
{preset}

xtune vcc vdd 0 vbn ring_en locked band0 band1 band2 band3 vctrl vmid vb_main vb_interp ring_tune
vmain vcc cmain 0
vinterp vcc cinterp 0
xtails cmain cinterp 0 vb_main vb_interp {TAILS}
.option rshunt=1e10 noopiter method=gear
"""


def window_end(sequence):
    return (sequence.trial_wait + sequence.window) * relock.CLOCK


def settled_deck(state):
    """Every code at its operating point. Prints settled_main_CODE and settled_interp_CODE, and settled_vctrl and
    settled_vmid at the power-up code."""
    runs = []
    for code in range(16):
        lines = [code_parameters(code, code), "reset", "tran 1n 2n 0 1n", "let main = i(vmain)[0]",
                 "let interp = i(vinterp)[0]", f'echo "settled_main_{code} = $&main"',
                 f'echo "settled_interp_{code} = $&interp"']
        if code == POWERUP_CODE:
            lines += ["let vctrl_op = v(vctrl)[0]", "let vmid_op = v(vmid)[0]", 'echo "settled_vctrl = $&vctrl_op"',
                      'echo "settled_vmid = $&vmid_op"']
        runs.append("\n".join(lines + ["destroy all"]))
    return f"""{circuit(relock.Sequence())}
{state}
.control
{chr(10).join(runs)}
.endc
"""


def step_runs(sequence, steps=SEARCH_STEPS + RANGE_STEPS, lock_codes=LOCK_CODES):
    """{name: control lines} of each step, and each rise of locked, from the operating point before it for one count
    window, each writing band_NAME.txt."""
    stop = DELAY + window_end(sequence)
    runs = {f"step_{code}_{after}": code_parameters(code, after) for code, after in steps}
    runs.update({f"lock_{code}": code_parameters(code, code, rise=1) for code in lock_codes})
    return {name: f"{lines}\nreset\ntran {STEP:g} {stop:g} 0 {STEP:g}\nwrdata band_{name}.txt {VECTORS}\n"
                  'let points = length(time)\necho "points = $&points"\ndestroy all'
            for name, lines in runs.items()}


def steps_deck(state, sequence, runs):
    """The step runs, given as step_runs gives them, in one ngspice process."""
    return f"""{circuit(sequence)}
{state}
.control
{chr(10).join(runs.values())}
.endc
"""


def powerup_deck(sequence, code=POWERUP_CODE):
    """The bias enabled with the supplies up and ring_tune a bias wait later, at code, to the end of the first
    count window. Writes band_powerup.txt."""
    stop = DELAY + sequence.bias_wait * relock.CLOCK + window_end(sequence)
    return f"""{circuit(sequence, powerup=True)}
.control
{code_parameters(code, code)}
reset
tran {STEP:g} {stop:g} 0 {STEP:g}
wrdata band_powerup.txt {VECTORS}
let points = length(time)
echo "points = $&points"
.endc
"""


def settled_shares(values):
    """The interpolating tails' share of the tail current at each settled code, from a steps deck's values."""
    try:
        main = np.array([values[f"settled_main_{code}"] for code in range(16)])
        interp = np.array([values[f"settled_interp_{code}"] for code in range(16)])
    except KeyError as missing:
        raise measure.MeasurementError(f"the steps deck printed no {missing.args[0]}") from None
    if not (np.all(main > 0) and np.all(interp > 0)):
        raise measure.MeasurementError("a settled code has a tail current that is not positive")
    shares = interp / (main + interp)
    if np.any(np.diff(shares) <= 0):
        raise measure.MeasurementError("the interpolating share does not rise with the band code")
    return shares


def share(table):
    """The interpolating tails' share over a run, from its waveforms."""
    total = table["main"] + table["interp"]
    if np.any(total <= 0):
        raise measure.MeasurementError("the tails carry no current during the run")
    return table["interp"] / total


def read_run(path):
    table = spice.read_table(path, WAVES)
    for name, values in table.items():
        if not np.all(np.isfinite(values)):
            raise measure.MeasurementError(f"{name} is not finite in {path}")
    return table


def effective_code(shares, value):
    """The band code, with fractions, whose settled share equals value; straight on past the end codes."""
    shares = np.asarray(shares, dtype=float)
    value = np.asarray(value, dtype=float)
    codes = np.arange(shares.size, dtype=float)
    inside = np.interp(value, shares, codes)
    below = (value - shares[0]) / (shares[1] - shares[0])
    above = codes[-1] + (value - shares[-1]) / (shares[-1] - shares[-2])
    return np.where(value < shares[0], below, np.where(value > shares[-1], above, inside))


def frequency_at(frequencies, code):
    """Ring frequency at a fractional band code, geometric between the settled codes and straight on past the
    end codes."""
    logs = np.log(np.asarray(frequencies, dtype=float))
    code = np.asarray(code, dtype=float)
    last = logs.size - 1
    inside = np.interp(code, np.arange(logs.size), logs)
    below = logs[0] + code * (logs[1] - logs[0])
    above = logs[-1] + (code - last) * (logs[-1] - logs[-2])
    return np.exp(np.where(code < 0, below, np.where(code > last, above, inside)))


@dataclasses.dataclass
class Response:
    """Effective band code over time after each step, ring_tune's share read through the settled codes."""
    time: np.ndarray
    codes: dict

    def error_pct(self, frequencies, run, final, moment):
        """Frequency error at moment after the step of run, as a percentage of the settled frequency of final."""
        code = np.interp(moment, self.time, self.codes[run])
        return float(100 * (frequency_at(frequencies, code) / frequency_at(frequencies, final) - 1))

    def count_error(self, frequencies, run, final, begin, end):
        """Mean frequency error over a count window from begin to end after the step, in edges of a window whose
        settled count is 128 at the settled frequency of final."""
        chosen = (self.time >= begin) & (self.time <= end)
        if chosen.sum() < 10:
            raise measure.MeasurementError("the run holds too few points in the count window")
        ratio = frequency_at(frequencies, self.codes[run][chosen]) / frequency_at(frequencies, final) - 1
        return float(128 * np.trapezoid(ratio, self.time[chosen]) / (self.time[chosen][-1] - self.time[chosen][0]))


def response(folder, shares, steps=SEARCH_STEPS + RANGE_STEPS, lock_codes=LOCK_CODES, sequence=None):
    """Effective band codes of every run on one time grid from the moment of each step (or of ring_en), the runs
    named as FROM_TO, lock_CODE and powerup."""
    files = {f"{code}_{after}": f"band_step_{code}_{after}.txt" for code, after in steps}
    files.update({f"lock_{code}": f"band_lock_{code}.txt" for code in lock_codes})
    starts = {name: DELAY for name in files}
    if sequence is not None:
        files["powerup"] = "band_powerup.txt"
        starts["powerup"] = DELAY + sequence.bias_wait * relock.CLOCK
    time = np.arange(0.0, window_end(sequence or relock.Sequence()) + STEP / 2, STEP / 2)
    codes = {}
    for name, file in files.items():
        table = read_run(folder / file)
        after = table["time"] - starts[name]
        if after[-1] < time[-1] - STEP:
            raise measure.MeasurementError(f"{file} ends before the end of the count window")
        # from the step on, and after a power-up once the tails carry current
        total = table["main"] + table["interp"]
        kept = (after >= 0) & (total > 0.01 * total[-1])
        if kept.sum() < 10:
            raise measure.MeasurementError(f"{file} holds too few points after the step")
        shown = {key: values[kept] for key, values in table.items()}
        codes[name] = np.interp(time, after[kept], effective_code(shares, share(shown)))
    return Response(time, codes)


def run_steps(corner, state, sequence, steps=SEARCH_STEPS + RANGE_STEPS, lock_codes=LOCK_CODES):
    """The settled codes and the step runs at one corner. Returns the settled shares, the settled deck's values and
    the CPU seconds.

    The step runs share one ngspice process. Each run's operating point starts from what the run before it left,
    and at ss one of them found none after the settled codes, so when the shared process fails every run is made
    again in a process of its own."""
    cells = tails(corner.netlist.read_text())
    values, _, seconds = spice.run(corner, "band_settled", cells + settled_deck(state), levels=[])
    runs = step_runs(sequence, steps, lock_codes)
    try:
        _, _, more = spice.run(corner, "band_steps", cells + steps_deck(state, sequence, runs), levels=[])
        seconds += more
    except spice.SimulationError as failure:
        seconds += getattr(failure, "seconds", 0.0)
        print(f"band_steps: {failure}; each run again alone", file=sys.stderr)
        for name, lines in runs.items():
            _, _, more = spice.run(corner, f"band_{name}", cells + steps_deck(state, sequence, {name: lines}),
                                   levels=[])
            seconds += more
    return settled_shares(values), values, seconds


def settling(corner, state, sequence):
    """The ring's band settling at one corner for the model, from the search's own steps and the start from the bias
    enable. Returns a relock.BandSettling and the CPU seconds."""
    shares, _, seconds = run_steps(corner, state, sequence, steps=SEARCH_STEPS, lock_codes=())
    cells = tails(corner.netlist.read_text())
    _, _, more = spice.run(corner, "band_powerup", cells + powerup_deck(sequence), levels=[])
    found = response(corner.folder, shares, steps=SEARCH_STEPS, lock_codes=(), sequence=sequence)
    moment = sequence.trial_wait * relock.CLOCK
    return relock.BandSettling.from_codes(found.time, found.codes, SEARCH_STEPS, POWERUP_CODE, moment), seconds + more
