"""Linear mismatch budget of the eight phases: deck edits, edge shifts of perturbed runs, and their Monte Carlo."""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from rovphase import measure, spice

PHASES = 8
SAMPLES = 20000
SEED = 1

KIT = "ihp-sg13g2"
MODELS = "libs.tech/ngspice/models"
HBT_MISMATCH = f"{MODELS}/sg13g2_hbt_mod_mismatch.lib"
RESISTOR_MISMATCH = f"{MODELS}/resistors_mod_mismatch.lib"
CAPACITOR_MISMATCH = f"{MODELS}/capacitors_mod_mismatch.lib"

AREA_MODEL = "npn13g2_area"
MASTERS = {"npn": "npn13g2", "rppd": "rppd", "cap_cmim": "cap_cmim"}
# resistors and capacitors move by their drawn length; the rppd end resistance makes R move 2 to 4% less than l,
# which leaves the resistor shares that much low
LENGTH_STEP = 0.01

# stage 1 of the extracted core, by nets: (name, group, kind, nets)
# an npn13G2 is (collector, base, emitter), a resistor or capacitor its two terminals in either order
CORE = [
    ("main_a", "core pairs", "npn", ("s1n", "s4n", "em1")),
    ("main_b", "core pairs", "npn", ("s1p", "s4p", "em1")),
    ("interp_a", "core pairs", "npn", ("s1n", "s3n", "ei1")),
    ("interp_b", "core pairs", "npn", ("s1p", "s3p", "ei1")),
    ("main_tail", "core tails", "npn", ("em1", "vb_main", "rm1")),
    ("interp_tail", "core tails", "npn", ("ei1", "vb_interp", "ri1")),
    ("load_p", "core loads", "rppd", ("vcc", "s1p")),
    ("load_n", "core loads", "rppd", ("vcc", "s1n")),
    ("main_degeneration", "core tail resistors", "rppd", ("rt1", "rm1")),
    ("interp_degeneration", "core tail resistors", "rppd", ("rt1", "ri1")),
    ("tail_common", "core tail resistors", "rppd", ("rt1", "vss")),
    ("load_capacitor", "load capacitor", "cap_cmim", ("s1p", "s1n")),
]

# the phase buffer of phase 0, by the nets of its own subcircuit
BUFFER = [
    ("buffer_a", "buffer pairs", "npn", ("outn", "inp", "tail")),
    ("buffer_b", "buffer pairs", "npn", ("outp", "inn", "tail")),
    ("buffer_tail", "buffer rest", "npn", ("tail", "vbl", "te")),
    ("buffer_load_p", "buffer rest", "rppd", ("vcc", "outp")),
    ("buffer_load_n", "buffer rest", "rppd", ("vcc", "outn")),
    ("buffer_degeneration", "buffer rest", "rppd", ("te", "vss")),
]

# the divider buffer on stage 1, whose input pair loads the ring nodes
DIVIDER = [
    ("divider_a", "divider buffer pairs", "npn", ("outn", "inp", "tail")),
    ("divider_b", "divider buffer pairs", "npn", ("outp", "inn", "tail")),
]

GROUPS = list(dict.fromkeys(group for _, group, _, _ in CORE + BUFFER + DIVIDER))
KINDS = {name: kind for name, _, kind, _ in CORE + BUFFER + DIVIDER}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
STAGE_NET = re.compile(r"s\d+[pn]")


class BudgetError(RuntimeError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BudgetError(f"not a SPICE number: {text}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


# kit mismatch

def subcircuit(text, name, where):
    blocks = re.findall(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
    if len(blocks) != 1:
        raise BudgetError(f"{where} holds {len(blocks)} subcircuits {name}, not one")
    return blocks[0]


def kit_value(block, pattern, where):
    match = re.search(pattern, block, flags=re.I | re.M)
    if not match:
        raise BudgetError(f"{where} does not match {pattern}")
    return float(match[1])


AREA_LINE = r"^\.param\s+qarea\s*=\s*'agauss\(\s*1\s*,\s*([\d.e+-]+)\s*,.*$"


def kit_mismatch(root):
    """Relative sigmas of the npn13G2 area and the cap_cmim area per um2, the rppd rsh, w and l sigmas, and the
    kit's npn13G2 subcircuit with mismatch."""
    root = Path(root)
    files = {name: root / path for name, path in
             (("hbt", HBT_MISMATCH), ("resistor", RESISTOR_MISMATCH), ("capacitor", CAPACITOR_MISMATCH))}
    for path in files.values():
        if not path.is_file():
            raise BudgetError(f"{path} does not exist")
    npn = subcircuit(files["hbt"].read_text(errors="replace"), "npn13G2", files["hbt"])
    area = kit_value(npn, AREA_LINE, files["hbt"])
    cap = subcircuit(files["capacitor"].read_text(errors="replace"), "cap_cmim", files["capacitor"])
    carea = kit_value(cap, r"^\.param\s+cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([\d.e+-]+)\s*,", files["capacitor"])
    # the sigma is per um2 of plate, so it falls with the square root of the area
    if "scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'" not in cap.replace(" ", ""):
        raise BudgetError(f"{files['capacitor']}: cap_cmim no longer scales its mismatch by the plate area")
    rppd = subcircuit(files["resistor"].read_text(errors="replace"), "rppd", files["resistor"])
    sheet = {key: kit_value(rppd, rf"^\+\s*smm_{key}\s*=\s*([\d.e+-]+)", files["resistor"])
             for key in ("rsh", "w", "l")}
    return {"area": area, "carea": carea, **sheet, "npn13g2": npn}


def area_model(block):
    """The kit's npn13G2 subcircuit with mismatch as npn13g2_area, whose area is the instance parameter qarea
    (default 1) in place of the kit's random draw."""
    lines = block.splitlines()
    draws = [index for index, line in enumerate(lines) if re.match(AREA_LINE, line, flags=re.I)]
    devices = [line for line in lines if re.match(r"^q\S*\s.*\barea\s*=\s*qarea\b", line, flags=re.I)]
    models = re.findall(r"(?im)^\.model\s+(\S+)\s", block)
    if len(draws) != 1 or len(devices) != 1 or len(models) != 1:
        raise BudgetError("the kit's npn13G2 no longer has one qarea draw, one device with area=qarea and one model")
    if re.search(r"(?i)\bqarea\b", block.replace(lines[draws[0]], "").replace(devices[0], "")):
        raise BudgetError("the kit's npn13G2 uses qarea outside its draw and its device")
    head = lines[0].split()
    if len(head) < 3 or head[0].lower() != ".subckt" or head[1].lower() != "npn13g2":
        raise BudgetError("the kit's npn13G2 block does not begin with its .subckt line")

    # the model is renamed too, so that it cannot clash with the kit's own npn13G2 model
    lines[0] = " ".join([".subckt", AREA_MODEL, *head[2:], "qarea=1"])
    del lines[draws[0]]
    text = "\n".join(lines)
    text = re.sub(rf"(?i)\b{re.escape(models[0])}\b", f"{AREA_MODEL}_vbic", text)
    text = re.sub(r"(?im)^\.ends\b.*$", f".ends {AREA_MODEL}", text)
    return f"* the kit's npn13G2 with its area as an instance parameter\n{text}\n"


def resistor_sigma(length, width, kit):
    """Relative sigma of an rppd body in percent, length and width in um.

    r3_cmc (r3_cmc.va, mismatch with sw_mman set) varies rsh by smm_rsh / sqrt(l w) percent, the width by
    smm_w / sqrt(l) um and the length by smm_l / sqrt(w) um.
    """
    sheet = kit["rsh"] / math.sqrt(length * width)
    across = 100 * kit["w"] / math.sqrt(length) / width
    along = 100 * kit["l"] / math.sqrt(width) / length
    return math.sqrt(sheet ** 2 + across ** 2 + along ** 2)


def capacitor_sigma(length, width, kit):
    """Relative sigma of a cap_cmim in percent, length and width in um."""
    return 100 * kit["carea"] / math.sqrt(length * width)


def area_sigma(kit):
    """Relative sigma of an npn13G2 instance's area in percent, whatever its Nx."""
    return 100 * kit["area"]


def deck_temperature(deck):
    found = re.findall(r"(?im)^\.temp\s+(\S+)", deck)
    found += re.findall(r"(?im)^\.options?\b.*?\btemp\s*=\s*(\S+)", deck)
    temps = {number(value) for value in found}
    if len(temps) != 1:
        raise BudgetError(f"the deck sets {len(temps)} temperatures, not one: {sorted(temps)}")
    return temps.pop()


# deck edits

@dataclasses.dataclass
class Instance:
    line: str
    name: str
    nodes: list
    master: str
    words: list


def instances(block, master):
    """Instance lines of one master in a subcircuit."""
    found = []
    lines = block.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 3 or words[0][0] not in "xX":
            continue
        nodes, name = spice.instance_parts(words)
        if name.lower() != master.lower():
            continue
        if index + 1 < len(lines) and lines[index + 1].startswith("+"):
            raise BudgetError(f"{words[0]} goes on over a continuation line")
        found.append(Instance(line, words[0], [node.lower() for node in nodes], name, words))
    return found


def parameter(words, key):
    for word in words:
        name, _, value = word.partition("=")
        if name.lower() == key and value:
            return number(value)
    raise BudgetError(f"{words[0]} has no {key}")


def scaled(line, key, factor):
    words = line.split()
    value = parameter(words, key)
    return " ".join(f"{key}={value * factor:.6e}" if word.lower().startswith(f"{key}=") else word for word in words)


def with_area(instance, area):
    """The npn13G2 line on the area model with its own area."""
    if re.search(r"(?i)\bqarea\s*=", instance.line):
        raise BudgetError(f"{instance.name} already sets qarea")
    words = list(instance.words)
    words[len(instance.nodes) + 1] = AREA_MODEL
    return " ".join(words + [f"qarea={area:.6g}"])


def replace_line(text, line, new):
    text, found = re.subn(rf"(?m)^{re.escape(line)}$", lambda _: new, text, count=1)
    if found != 1:
        raise BudgetError(f"the line of {line.split()[0]} was not found again")
    return text


def devices(block, kind, nets, where):
    """Instances of one kind on these nets, in a subcircuit."""
    found = instances(block, MASTERS[kind])
    if kind == "npn":
        found = [instance for instance in found if tuple(instance.nodes[:3]) == nets]
    else:
        found = [instance for instance in found if set(instance.nodes[:2]) == set(nets)]
    if not found:
        raise BudgetError(f"{where} holds no {kind} on {' '.join(nets)}")
    return found


def device_sigma(kind, instance, kit):
    if kind == "npn":
        return area_sigma(kit)
    length, width = 1e6 * parameter(instance.words, "l"), 1e6 * parameter(instance.words, "w")
    return resistor_sigma(length, width, kit) if kind == "rppd" else capacitor_sigma(length, width, kit)


def perturbed(instance, kind, step):
    """The device line moved by step (relative): the npn13G2 area or the resistor or capacitor length."""
    if kind == "npn":
        return with_area(instance, 1 + step)
    return scaled(instance.line, "l", 1 + step)


def ports(block):
    return [word.lower() for word in block.splitlines()[0].split()[2:] if "=" not in word]


def placed(ring, master, block, wanted):
    """The one instance of master in the ring whose ports connect as wanted, {port: net}."""
    names = ports(block)
    found = []
    for instance in instances(ring, master):
        if len(instance.nodes) != len(names):
            raise BudgetError(f"{instance.name} gives {len(instance.nodes)} nodes to {master}, which has {len(names)}")
        if all(instance.nodes[names.index(port)] == net for port, net in wanted.items()):
            found.append(instance)
    if len(found) != 1:
        nets = ", ".join(f"{port} on {net}" for port, net in wanted.items())
        raise BudgetError(f"{len(found)} instances of {master} have {nets}, not one")
    return found[0]


@dataclasses.dataclass
class Source:
    """One kind of device: its detrended edge shifts per percent of error, and the sigma of that error in percent."""
    name: str
    group: str
    shift: np.ndarray
    sigma: float
    places: int
    count: int


@dataclasses.dataclass
class Plan:
    """Decks of the unperturbed run, of the area model's check and of every perturbed run, and how each source's
    shift is formed.

    steps maps a source to (case moved up, case moved down or 'unperturbed', the step between them in percent).
    """
    cases: dict
    sources: list
    steps: dict
    places: int
    stages: int
    counts: dict


def check_counts(core, counts, stages):
    """Both sides of each pair alike, and every stage with as many pair devices as stage 1."""
    for first, second in (("main_a", "main_b"), ("interp_a", "interp_b"), ("buffer_a", "buffer_b"),
                          ("divider_a", "divider_b")):
        if counts[first] != counts[second]:
            raise BudgetError(f"{counts[first]} devices {first}, {counts[second]} devices {second}")
    pairs = instances(core, MASTERS["npn"])
    for emitter, side in (("em", "main_a"), ("ei", "interp_a")):
        for stage in range(1, stages + 1):
            found = sum(instance.nodes[2] == f"{emitter}{stage}" and STAGE_NET.fullmatch(instance.nodes[1]) is not None
                        for instance in pairs)
            if found != 2 * counts[side]:
                raise BudgetError(f"ring_core: {found} pair devices on {emitter}{stage}, stage 1 has "
                                  f"{2 * counts[side]}")


def copied(deck, block, master, ring, instance, edit):
    """The deck with one instance of master moved to a copy of its subcircuit, edited by edit."""
    copy = re.sub(rf"(?im)^(\.subckt\s+){re.escape(master)}\b", rf"\g<1>{master}_perturbed", block, count=1)
    copy = re.sub(rf"(?im)^(\.ends\s+){re.escape(master)}\b", rf"\g<1>{master}_perturbed", copy, count=1)
    words = list(instance.words)
    words[len(instance.nodes) + 1] = f"{master}_perturbed"
    text = deck.replace(block, block + "\n\n" + edit(copy), 1)
    return text.replace(ring, replace_line(ring, instance.line, " ".join(words)), 1)


def with_model(text, model):
    """The deck with the area model included after its title line."""
    title, _, rest = text.partition("\n")
    return f"{title}\n.include {model}\n{rest}"


def plan(deck, kit, model, step=0.01, central=False):
    """Decks of every case, one perturbed device of each kind, and the sources they give.

    model is the path of the area model's file. With central set, every npn13G2 is also moved down by step, and its
    shift is the central difference.
    """
    if re.search(r"(?im)^\.lib\s+\S+\s+\S*_mismatch\s*$", deck):
        raise BudgetError("the deck draws mismatch samples; give the folder of a run with --samples 0")
    if not 0 < step < 0.5:
        raise BudgetError(f"an area step of {step} is not between 0 and 0.5")
    core = subcircuit(deck, "ring_core", "the deck")
    buffer = subcircuit(deck, "phase_buffer", "the deck")
    divider = subcircuit(deck, "div_buffer", "the deck")
    ring = subcircuit(deck, "ring", "the deck")

    places = len(instances(ring, "phase_buffer"))
    stages = places // 2
    core_ports = ports(core)
    if places < 2 or places % 2 or f"s{stages}p" not in core_ports or f"s{stages + 1}p" in core_ports:
        raise BudgetError(f"the ring holds {places} phase buffers, which do not match the core's stages")
    if len(instances(ring, "div_buffer")) != stages:
        raise BudgetError(f"the ring holds {len(instances(ring, 'div_buffer'))} divider buffers, not one a stage")
    first = placed(ring, "phase_buffer", buffer, {"outp": "ph_p0", "outn": "ph_n0"})
    stage_one = placed(ring, "div_buffer", divider, {"inp": "s1p", "inn": "s1n"})

    cases, sources, steps, counts = {"unperturbed": deck}, [], {}, {}

    def add(name, group, kind, found, repeats, edit):
        counts[name] = len(found)
        sources.append(Source(name, group, None, device_sigma(kind, found[0], kit), repeats, len(found)))
        moves = [step, -step] if kind == "npn" and central else [step if kind == "npn" else LENGTH_STEP]
        labels = [name, f"{name}_down"][:len(moves)]
        for label, move in zip(labels, moves):
            text = edit(lambda block: replace_line(block, found[0].line, perturbed(found[0], kind, move)))
            cases[label] = with_model(text, model) if kind == "npn" else text
        steps[name] = (labels[0], labels[1] if central and kind == "npn" else "unperturbed",
                       100 * (moves[0] - (moves[1] if len(moves) > 1 else 0)))

    for name, group, kind, nets in CORE:
        add(name, group, kind, devices(core, kind, nets, "ring_core"), stages,
            lambda change: deck.replace(core, change(core), 1))
    for name, group, kind, nets in BUFFER:
        add(name, group, kind, devices(buffer, kind, nets, "phase_buffer"), places,
            lambda change: copied(deck, buffer, "phase_buffer", ring, first, change))
    for name, group, kind, nets in DIVIDER:
        add(name, group, kind, devices(divider, kind, nets, "div_buffer"), stages,
            lambda change: copied(deck, divider, "div_buffer", ring, stage_one, change))

    # one pair device on the area model at its own area, which must leave every edge where it was
    check = devices(core, "npn", CORE[0][3], "ring_core")[0]
    cases["area_check"] = with_model(deck.replace(core, replace_line(core, check.line, with_area(check, 1.0)), 1),
                                     model)

    check_counts(core, counts, stages)
    return Plan(cases, sources, steps, places, stages, counts)


def ring_pairs(deck):
    """{(collector, base, emitter): path} of the ring core's pair devices, with ngspice's flat node names."""
    cells = spice.subcircuits(deck)
    if "ring" not in cells or "ring_core" not in cells:
        raise BudgetError("the deck holds no ring or no ring_core")
    tops, depth = [], 0
    for line in spice.logical_lines(deck):
        words = line.lower().split()
        depth += words[0] == ".subckt"
        depth -= words[0] == ".ends"
        if depth == 0 and words[0][0] == "x" and spice.instance_master(words) == "ring":
            tops.append(line)
    if len(tops) != 1:
        raise BudgetError(f"the deck holds {len(tops)} ring instances, not one")
    cores = [words[0] for words in cells["ring"][1] if spice.instance_master(words) == "ring_core"]
    if len(cores) != 1:
        raise BudgetError(f"the ring holds {len(cores)} ring cores, not one")
    inside = f"{tops[0].split()[0].lower()}.{cores[0]}."
    pairs = {}
    for path, master, nodes in spice.leaf_devices(deck, tops[0]):
        stage = [STAGE_NET.fullmatch(node.rpartition(".")[2]) is not None for node in nodes[:2]]
        if path.startswith(inside) and master.startswith("npn13g2") and all(stage):
            pairs.setdefault(tuple(nodes[:3]), path)
    if not pairs:
        raise BudgetError("the ring core holds no pair devices")
    return pairs


def pair_extremes(table, pairs, start=0.0):
    """(smallest Vce, its device, largest Vbc, its device) of the pairs after start; table maps nodes to arrays."""
    keep = np.asarray(table["time"]) >= start
    if not np.any(keep):
        raise measure.MeasurementError(f"no samples after {start * 1e9:.3f} ns for the pairs' Vce")
    vce, vbc = (np.inf, None), (-np.inf, None)
    for (collector, base, emitter), path in pairs.items():
        try:
            levels = {node: np.asarray(table[node], dtype=float)[keep] for node in (collector, base, emitter)}
        except KeyError as missing:
            raise measure.MeasurementError(f"v({missing.args[0]}) of {path} was not written") from None
        low = float(np.min(levels[collector] - levels[emitter]))
        high = float(np.max(levels[base] - levels[collector]))
        if not (math.isfinite(low) and math.isfinite(high)):
            raise measure.MeasurementError(f"the terminal voltages of {path} are not finite")
        vce = min(vce, (low, path), key=lambda pair: pair[0])
        vbc = max(vbc, (high, path), key=lambda pair: pair[0])
    return vce[0], vce[1], vbc[0], vbc[1]


def control(text, places, step, stop, extra=(), extra_file="pairs.txt"):
    """The deck with a transient that writes the phase outputs, and extra nodes to a file of their own."""
    vectors = " ".join(f"v(ph_p{k}) v(ph_n{k})" for k in range(places))
    more = " ".join(f"v({node})" for node in extra)
    lines = [f"tran {step:g} {stop:g} 0 {step:g}", f"wrdata phases.txt {vectors}"]
    if extra:
        lines.append(f"wrdata {extra_file} {more}")
    lines += ["let points = length(time)", "echo \"points = $&points\""]
    body = ".control\n" + "\n".join(lines) + "\n.endc"
    text, found = re.subn(r"(?ims)^\.control\b.*?^\.endc\b", lambda _: body, text)
    if found != 1:
        raise BudgetError(f"the deck holds {found} control sections, not one")
    saved = f".save {vectors} {more}".rstrip()
    text, found = re.subn(r"(?im)^\.save\b.*(\n\+.*)*", lambda _: saved, text)
    if found != 1:
        raise BudgetError(f"the deck holds {found} .save lines, not one")
    return text


# waveforms and edges

def read_phases(path, count=PHASES):
    """Time and v(ph_pK) - v(ph_nK) for K = 0 to count - 1, from wrdata of v(ph_p0) v(ph_n0) v(ph_p1) ..."""
    names = [f"{side}{k}" for k in range(count) for side in ("ph_p", "ph_n")]
    try:
        table = spice.read_table(path, names)
    except ValueError as garbled:
        raise spice.SimulationError(f"{path} is not a wrdata table: {garbled}") from None
    differences = np.array([table[f"ph_p{k}"] - table[f"ph_n{k}"] for k in range(count)])
    if not (np.all(np.isfinite(table["time"])) and np.all(np.isfinite(differences))):
        raise spice.SimulationError(f"{path} holds a value that is not finite")
    return table["time"], differences


def crossings(time, difference, rising):
    difference = np.asarray(difference, dtype=float)
    return measure.rising_edges(time, difference if rising else -difference, 0.0)


def nearest(edges, moment, window, what):
    if edges.size == 0:
        raise measure.MeasurementError(f"no {what} edge")
    edge = edges[np.argmin(np.abs(edges - moment))]
    if abs(edge - moment) > window:
        raise measure.MeasurementError(f"no {what} edge within {window * 1e12:.1f} ps of {moment * 1e9:.4f} ns")
    return edge


def phase_edges(time, differences, start):
    """(edges, period) of the first cycle of phase 0 after start.

    edges holds the rising edge of every phase, then the falling edge of every phase, in seconds. Phase k must
    rise an eighth of a period after phase k - 1 and fall half a period after its own rising edge.
    """
    count = len(differences)
    rises = [crossings(time, difference, True) for difference in differences]
    falls = [crossings(time, difference, False) for difference in differences]
    first = rises[0][rises[0] > start]
    if first.size < 2:
        raise measure.MeasurementError(f"phase 0 rises fewer than twice after {start * 1e9:.3f} ns")
    period = first[1] - first[0]
    window = period / (2 * count)
    rise = np.array([nearest(rises[k], first[0] + k * period / count, window, f"rising phase {k}")
                     for k in range(count)])
    fall = np.array([nearest(falls[k], rise[k] + period / 2, window, f"falling phase {k}") for k in range(count)])
    return np.concatenate([rise, fall]), period


def matching_edges(time, differences, reference, period):
    """The edges of another run nearest to the reference edges, in the same order."""
    count = len(differences)
    window = period / (2 * count)
    rises = [crossings(time, difference, True) for difference in differences]
    falls = [crossings(time, difference, False) for difference in differences]
    rise = [nearest(rises[k], reference[k], window, f"rising phase {k}") for k in range(count)]
    fall = [nearest(falls[k], reference[count + k], window, f"falling phase {k}") for k in range(count)]
    return np.array(rise + fall)


def ideal_times(period, count=PHASES):
    steps = np.arange(count) * period / count
    return np.concatenate([steps, period / 2 + steps])


def detrend(shift, period):
    """Edge shifts less their straight-line fit against the ideal edge times.

    The offset of the fit is a common delay and its slope a change of frequency, neither of which moves the
    spacing or the duty.
    """
    shift = np.asarray(shift, dtype=float)
    times = ideal_times(period, shift.size // 2)
    basis = np.column_stack([np.ones_like(times), times])
    fit, *_ = np.linalg.lstsq(basis, shift, rcond=None)
    return shift - basis @ fit


def sensitivity(up, down, reference, period, percent):
    """Detrended edge shift per percent between two runs' edges, taken percent apart."""
    if not percent > 0:
        raise measure.MeasurementError(f"a step of {percent} % cannot give a sensitivity")
    return detrend(np.asarray(up) - np.asarray(down), period) / percent


# Monte Carlo

def rotate(shift, steps):
    """Shifts of the same device one place on per step: phase k's edges move to phase k + steps.

    Rising and falling edges turn separately, because phase k + 8 is phase k one period later.
    """
    shift = np.asarray(shift, dtype=float)
    count = shift.size // 2
    return np.concatenate([np.roll(shift[:count], steps), np.roll(shift[count:], steps)])


def source_rows(sources):
    """Edge shifts of every device in every place at one sigma, a row each."""
    rows = []
    for source in sources:
        for place in range(source.places):
            rows += [source.sigma * rotate(source.shift, place)] * source.count
    return np.array(rows)


def draw(sources, samples=SAMPLES, seed=SEED, offset=None):
    """Edge deviations of the sample chips, one row a chip, each on top of offset (the unperturbed deviations)."""
    rows = source_rows(sources)
    generator = np.random.default_rng(seed)
    edges = generator.standard_normal((samples, len(rows))) @ rows
    return edges if offset is None else edges + np.asarray(offset, dtype=float)[None, :]


def spacing_deviation(edges):
    rises = edges[:, :edges.shape[1] // 2]
    return np.roll(rises, -1, axis=1) - rises


def duty_deviation(edges, period):
    """Duty deviation of every phase in percent."""
    count = edges.shape[1] // 2
    return 100 * (edges[:, count:] - edges[:, :count]) / period


def mean_plus_3_sigma(deviations):
    """Mean plus three sigma over the samples of the largest deviation of each sample."""
    worst = np.max(np.abs(deviations), axis=1)
    return worst.mean() + 3 * worst.std()


def duty_limits(edges, period):
    """(mean less three sigma of each sample's lowest duty, mean plus three sigma of its highest), in percent."""
    duty = 50 + duty_deviation(edges, period)
    low, high = duty.min(axis=1), duty.max(axis=1)
    return low.mean() - 3 * low.std(), high.mean() + 3 * high.std()


def combine(sources, period, samples=SAMPLES, seed=SEED, offset=None):
    """(spacing error, duty deviation in percent), each as mean plus three sigma; the spacing error is in the unit
    of the shifts and of period."""
    edges = draw(sources, samples, seed, offset)
    return mean_plus_3_sigma(spacing_deviation(edges)), mean_plus_3_sigma(duty_deviation(edges, period))


# mismatch samples of the ring bench

SAMPLE_FIGURES = ("spacing_error_ps", "duty_min_pct", "duty_max_pct")


def read_samples(folder):
    """{figure: array over samples} of the ring bench's figures, from the command.log of every sample folder
    (NAME_sample_N) of one corner."""
    folder = Path(folder)
    runs = [path for path in folder.glob("*_sample_*") if path.is_dir()]
    if not runs:
        raise BudgetError(f"{folder} holds no sample folders")
    corners = {path.name.rpartition("_sample_")[0] for path in runs}
    if len(corners) != 1:
        raise BudgetError(f"{folder} holds samples of {len(corners)} corners: {', '.join(sorted(corners))}")
    found = {name: [] for name in SAMPLE_FIGURES}
    for run in sorted(runs, key=lambda path: path.name):
        log = run / "command.log"
        if not log.is_file():
            raise BudgetError(f"{log} does not exist")
        values = {}
        for key, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log.read_text(errors="replace")):
            values[key] = value
        for name in SAMPLE_FIGURES:
            if name not in values:
                raise BudgetError(f"{log} holds no {name}")
            try:
                value = float(values[name])
            except ValueError:
                raise BudgetError(f"{log}: {name} = {values[name]} is not a number") from None
            if not math.isfinite(value):
                raise BudgetError(f"{log}: {name} is not finite")
            found[name].append(value)
    return {name: np.array(values) for name, values in found.items()}


def sample_summary(samples):
    """Mean, sigma and mean plus three sigma of the spacing error, and the duty range, over the samples."""
    spacing = samples["spacing_error_ps"]
    if spacing.size < 2:
        raise BudgetError(f"{spacing.size} samples are too few for a sigma")
    low, high = samples["duty_min_pct"], samples["duty_max_pct"]
    if np.any(low > high):
        raise BudgetError("a sample's lowest duty lies above its highest")
    duty = np.maximum(50 - low, high - 50)
    return {"count": spacing.size, "mean": spacing.mean(), "sigma": spacing.std(ddof=1),
            "spacing": spacing.mean() + 3 * spacing.std(ddof=1), "duty": duty.mean() + 3 * duty.std(ddof=1),
            "duty_low": low.min(), "duty_high": high.max(),
            "duty_low_3s": low.mean() - 3 * low.std(ddof=1), "duty_high_3s": high.mean() + 3 * high.std(ddof=1)}
