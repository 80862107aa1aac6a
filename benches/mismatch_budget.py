#!/usr/bin/env python3
"""Linear mismatch budget of the phase spacing and duty, from the deck of a ring run without mismatch samples."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rovphase import budget, measure, spice  # noqa: E402

KIT = "ihp-sg13g2"
MODELS = "libs.tech/ngspice/models"
HBT_MISMATCH = f"{MODELS}/sg13g2_hbt_mod_mismatch.lib"
RESISTOR_MISMATCH = f"{MODELS}/resistors_mod_mismatch.lib"
CAPACITOR_MISMATCH = f"{MODELS}/capacitors_mod_mismatch.lib"
SPICEINIT = "libs.tech/ngspice/.spiceinit"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# the edge shifts settle to 0.001 ps within 1.2 ns of the start, because the deck starts from the running ring
STEP = 2e-12
STOP = 3e-9
START = 1.6e-9
OFFSET_MV = 1.0
FACTOR = 1.01
TIMEOUT = 1800

GROUPS = ["core pairs", "core tails", "core loads", "core tail resistors", "load capacitor", "buffer pairs",
          "buffer rest"]

# stage 1 of the extracted core, by nets: (name, group, kind, nets)
# a pair device is (collector, base, emitter), a resistor or capacitor its two terminals in either order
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

# the phase buffer, by instance name without the leading x
BUFFER = [
    ("buffer_a", "buffer pairs", "npn", r"qa\d+"),
    ("buffer_b", "buffer pairs", "npn", r"qb\d+"),
    ("buffer_tail", "buffer rest", "npn", r"qt\d*"),
    ("buffer_load_p", "buffer rest", "rppd", r"rlp\d*"),
    ("buffer_load_n", "buffer rest", "rppd", r"rln\d*"),
    ("buffer_degeneration", "buffer rest", "rppd", r"rt\d*"),
]

KINDS = {name: kind for name, _, kind, _ in CORE + BUFFER}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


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


def kit_mismatch(root):
    """Relative sigmas of the npn13G2 area and the cap_cmim area per um2, and the rppd rsh, w and l sigmas."""
    files = {name: root / path for name, path in
             (("hbt", HBT_MISMATCH), ("resistor", RESISTOR_MISMATCH), ("capacitor", CAPACITOR_MISMATCH))}
    for path in files.values():
        if not path.is_file():
            raise BudgetError(f"{path} does not exist")
    npn = subcircuit(files["hbt"].read_text(errors="replace"), "npn13G2", files["hbt"])
    area = kit_value(npn, r"^\.param\s+qarea\s*=\s*'agauss\(\s*1\s*,\s*([\d.e+-]+)\s*,", files["hbt"])
    cap = subcircuit(files["capacitor"].read_text(errors="replace"), "cap_cmim", files["capacitor"])
    carea = kit_value(cap, r"^\.param\s+cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([\d.e+-]+)\s*,", files["capacitor"])
    # the sigma is per um2 of plate, so it falls with the square root of the area
    if "scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'" not in cap.replace(" ", ""):
        raise BudgetError(f"{files['capacitor']}: cap_cmim no longer scales its mismatch by the plate area")
    rppd = subcircuit(files["resistor"].read_text(errors="replace"), "rppd", files["resistor"])
    sheet = {key: kit_value(rppd, rf"^\+\s*smm_{key}\s*=\s*([\d.e+-]+)", files["resistor"])
             for key in ("rsh", "w", "l")}
    return {"area": area, "carea": carea, **sheet}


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


def vbe_sigma(temp, kit):
    """Base-emitter voltage sigma in mV of an npn13G2 instance at temp in C, from its area sigma."""
    return 1e3 * BOLTZMANN * (temp + 273.15) / CHARGE * kit["area"]


def deck_temperature(deck):
    found = re.findall(r"(?im)^\.temp\s+(\S+)", deck)
    found += re.findall(r"(?im)^\.options?\b.*?\btemp\s*=\s*(\S+)", deck)
    temps = {number(value) for value in found}
    if len(temps) != 1:
        raise BudgetError(f"the deck sets {len(temps)} temperatures, not one: {sorted(temps)}")
    return temps.pop()


# deck edits

def instances(block, master):
    """Instance lines of one master in a subcircuit, as (line, words)."""
    found = []
    lines = block.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 2 and words[0][0] in "xX" and master.lower() in (word.lower() for word in words[1:]):
            if index + 1 < len(lines) and lines[index + 1].startswith("+"):
                raise BudgetError(f"{words[0]} goes on over a continuation line")
            found.append((line, words))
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


def with_offset(line, millivolts):
    """The device line with a source in series with its base, then the source."""
    words = line.split()
    name, base = words[0].lower(), words[2]
    moved = f"{base}_{name}_offset"
    return " ".join(words[:2] + [moved] + words[3:]) + f"\nv{name}_offset {moved} {base} {millivolts}m"


def replace_line(text, line, new):
    text, found = re.subn(rf"(?m)^{re.escape(line)}$", lambda _: new, text, count=1)
    if found != 1:
        raise BudgetError(f"the line of {line.split()[0]} was not found again")
    return text


def core_devices(block, kind, nets):
    if kind == "npn":
        found = [(line, words) for line, words in instances(block, "npn13g2")
                 if tuple(word.lower() for word in words[1:4]) == nets]
    else:
        found = [(line, words) for line, words in instances(block, kind)
                 if {words[1].lower(), words[2].lower()} == set(nets)]
    if not found:
        raise BudgetError(f"ring_core holds no {kind} on {' '.join(nets)}")
    return found


def buffer_devices(block, kind, name):
    master = "npn13g2" if kind == "npn" else kind
    found = [(line, words) for line, words in instances(block, master) if re.fullmatch(rf"x{name}", words[0].lower())]
    if not found:
        raise BudgetError(f"phase_buffer holds no {kind} named x{name}")
    return found


def device_sigma(kind, words, temp, kit):
    if kind == "npn":
        return vbe_sigma(temp, kit)
    length, width = 1e6 * parameter(words, "l"), 1e6 * parameter(words, "w")
    return resistor_sigma(length, width, kit) if kind == "rppd" else capacitor_sigma(length, width, kit)


def perturbed(line, kind):
    return with_offset(line, OFFSET_MV) if kind == "npn" else scaled(line, "l", FACTOR)


def unit(kind):
    return "mV" if kind == "npn" else "%"


def check_counts(core, counts, stages):
    """Both sides of each pair alike, and every stage with as many pair devices as stage 1."""
    for first, second in (("main_a", "main_b"), ("interp_a", "interp_b")):
        if counts[first] != counts[second]:
            raise BudgetError(f"ring_core: {counts[first]} devices {first}, {counts[second]} devices {second}")
    pairs = instances(core, "npn13g2")
    for emitter, side in (("em", "main_a"), ("ei", "interp_a")):
        for stage in range(1, stages + 1):
            found = sum(words[3].lower() == f"{emitter}{stage}" for _, words in pairs)
            if found != 2 * counts[side]:
                raise BudgetError(f"ring_core: {found} pair devices on {emitter}{stage}, stage 1 has "
                                  f"{2 * counts[side]}")
    if counts["buffer_a"] != counts["buffer_b"]:
        raise BudgetError(f"phase_buffer: {counts['buffer_a']} devices qa, {counts['buffer_b']} devices qb")


def plan(deck, temp, kit):
    """{case: deck text} and the sources, one case and one source a device kind, and the unperturbed case."""
    if re.search(r"(?im)^\.lib\s+\S+\s+\S*_mismatch\s*$", deck):
        raise BudgetError("the deck draws mismatch samples; give the folder of a run with --samples 0")
    core = subcircuit(deck, "ring_core", "the deck")
    buffer = subcircuit(deck, "phase_buffer", "the deck")
    ring = subcircuit(deck, "ring", "the deck")

    rows = [words for _, words in instances(ring, "phase_buffer")]
    places = len(rows)
    stages = places // 2
    ports = core.splitlines()[0].lower().split()
    if places < 2 or places % 2 or f"s{stages}p" not in ports or f"s{stages + 1}p" in ports:
        raise BudgetError(f"the ring holds {places} phase buffers, which do not match the core's stages")
    first = [words for words in rows if "ph_p0" in words and "ph_n0" in words]
    if len(first) != 1:
        raise BudgetError(f"{len(first)} phase buffers drive ph_p0 and ph_n0, not one")
    first_line = next(line for line, words in instances(ring, "phase_buffer") if words == first[0])

    cases, sources, counts = {"unperturbed": deck}, [], {}
    for name, group, kind, nets in CORE:
        found = core_devices(core, kind, nets)
        line, words = found[0]
        counts[name] = len(found)
        cases[name] = deck.replace(core, replace_line(core, line, perturbed(line, kind)), 1)
        sources.append(budget.Source(name, group, None, device_sigma(kind, words, temp, kit), stages, len(found)))

    copy = re.sub(r"(?im)^(\.subckt\s+)phase_buffer\b", r"\1phase_buffer_perturbed", buffer, count=1)
    copy = re.sub(r"(?im)^(\.ends\s+)phase_buffer\b", r"\1phase_buffer_perturbed", copy, count=1)
    moved = re.sub(r"(?i)\bphase_buffer\s*$", "phase_buffer_perturbed", first_line)
    for name, group, kind, pattern in BUFFER:
        found = buffer_devices(buffer, kind, pattern)
        line, words = found[0]
        counts[name] = len(found)
        edited = replace_line(copy, line, perturbed(line, kind))
        text = deck.replace(buffer, buffer + "\n\n" + edited, 1)
        cases[name] = text.replace(ring, replace_line(ring, first_line, moved), 1)
        sources.append(budget.Source(name, group, None, device_sigma(kind, words, temp, kit), places, len(found)))

    check_counts(core, counts, stages)
    return cases, sources, places


def control(text, places):
    """The deck with a transient that writes only the phase outputs."""
    vectors = " ".join(f"v(ph_p{k}) v(ph_n{k})" for k in range(places))
    body = (f".control\ntran {STEP:g} {STOP:g} 0 {STEP:g}\nwrdata phases.txt {vectors}\n"
            "let points = length(time)\necho \"points = $&points\"\n.endc")
    text, found = re.subn(r"(?ims)^\.control\b.*?^\.endc\b", lambda _: body, text)
    if found != 1:
        raise BudgetError(f"the deck holds {found} control sections, not one")
    return re.sub(r"(?im)^\.save\b.*(\n\+.*)*", lambda _: f".save {vectors}", text)


# runs

def simulate(folder, name, text):
    """Run one deck in its own folder and return its phase waveforms."""
    where = folder / name
    where.mkdir()
    shutil.copy(folder / ".spiceinit", where / ".spiceinit")
    (where / f"{name}.sp").write_text(text)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    with open(where / f"{name}.log", "w") as log:
        try:
            finished = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=where, stdout=log,
                                      stderr=subprocess.STDOUT, env=environment, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise spice.SimulationError(f"{name}: ngspice ran longer than {TIMEOUT} s") from None
    if finished.returncode != 0:
        raise spice.SimulationError(f"{name}: ngspice exited with {finished.returncode}, see {where / name}.log")
    values = spice.check_log((where / f"{name}.log").read_text(errors="replace"), name)
    if values.get("points", 0) < STOP / STEP:
        raise spice.SimulationError(f"{name}: the transient stopped early, see {where / name}.log")
    return budget.read_phases(where / "phases.txt")


def work_folder(run_folder):
    parts = run_folder.resolve().parts
    label = f"{parts[-4]}_{parts[-1]}" if len(parts) > 4 and parts[-3:-1] == ("spec", "ring") else parts[-1]
    return spice.ROOT / "build/budget" / label


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", type=Path, help="folder of a ring run, holding ring.sp")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at a time")
    parser.add_argument("--out", type=Path, help="work folder (default build/budget/NAME_CORNER)")
    arguments = parser.parse_args()
    began = time.time()
    try:
        if arguments.jobs < 1:
            raise BudgetError("the job count must be at least 1")
        deck_path = arguments.run_folder / "ring.sp"
        if not deck_path.is_file():
            raise BudgetError(f"{deck_path} does not exist")
        if "PDK_ROOT" not in os.environ:
            raise BudgetError("PDK_ROOT is not set")
        root = Path(os.environ["PDK_ROOT"]) / KIT
        if not (root / SPICEINIT).is_file():
            raise BudgetError(f"{root / SPICEINIT} does not exist")

        folder = arguments.out or work_folder(arguments.run_folder)
        if folder.exists():
            if any(folder.iterdir()) and not (folder / "ring.sp").is_file():
                raise BudgetError(f"{folder} holds files but no budget run")
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        deck = deck_path.read_text()
        (folder / "ring.sp").write_text(deck)
        # the kit's start-up file leaves ngspice on every core and writes six digits, too few for 0.01 ps edges
        (folder / ".spiceinit").write_text((root / SPICEINIT).read_text() + "\nset num_threads=1\nset numdgt=10\n")

        temp = deck_temperature(deck)
        kit = kit_mismatch(root)
        cases, sources, places = plan(deck, temp, kit)
        decks = {name: control(text, places) for name, text in cases.items()}
        with ThreadPoolExecutor(arguments.jobs) as pool:
            futures = {name: pool.submit(simulate, folder, name, text) for name, text in decks.items()}
        failures = []
        waves = {}
        for name, future in futures.items():
            try:
                waves[name] = future.result()
            except (spice.SimulationError, measure.MeasurementError) as failure:
                failures.append(str(failure))
        if failures:
            raise BudgetError("; ".join(failures))

        reference, period = budget.phase_edges(*waves["unperturbed"], START)
        for source in sources:
            shift = budget.matching_edges(*waves[source.name], reference, period) - reference
            source.shift = 1e12 * budget.detrend(shift, period)
    except (BudgetError, spice.SimulationError, measure.MeasurementError) as failure:
        sys.exit(f"mismatch_budget.py: {failure}")

    own = 1e12 * budget.detrend(reference, period)[None, :]
    print(f"ring deck {deck_path} at {temp:g} C, {1e-9 / period:.4f} GHz; unperturbed spacing error "
          f"{np.max(np.abs(budget.spacing_deviation(own))):.3f} ps, duty deviation "
          f"{np.max(np.abs(budget.duty_deviation(own, 1e12 * period))):.3f} %")
    print()
    print(f"{'source':22s} {'devices':>7s} {'sigma':>10s} {'largest shift':>16s}")
    for source in sources:
        kind = unit(KINDS[source.name])
        print(f"{source.name:22s} {source.places * source.count:7d} {source.sigma:7.3f} {kind:2s} "
              f"{np.max(np.abs(source.shift)):9.4f} ps/{kind}")
    print()
    print(f"{'group':22s} {'spacing m+3s':>14s} {'duty m+3s':>12s}")
    for group in GROUPS + ["total"]:
        members = [source for source in sources if group in (source.group, "total")]
        spacing, duty = budget.combine(members, period * 1e12)
        print(f"{group:22s} {spacing:11.2f} ps {duty:10.2f} %")
    print(f"\n{len(decks)} runs, {arguments.jobs} at a time, {time.time() - began:.0f} s")


if __name__ == "__main__":
    main()
