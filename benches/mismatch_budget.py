#!/usr/bin/env python3
"""Linear mismatch budget of the phase spacing and duty, from the deck of a ring run without mismatch samples."""

import argparse
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rovphase import budget, measure, spice  # noqa: E402
from rovphase.budget import BudgetError  # noqa: E402

SPICEINIT = "libs.tech/ngspice/.spiceinit"

# the edge shifts settle to 0.001 ps within 1.2 ns of the start, because the deck starts from the running ring
STEP = 2e-12
STOP = 3e-9
START = 1.6e-9
AREA_STEP = 0.01
CHECK_PS = 0.005
TIMEOUT = 1800


def simulate(folder, name, text):
    """Run one deck in its own folder and return its log text."""
    where = folder / name
    where.mkdir()
    shutil.copy(folder / ".spiceinit", where / ".spiceinit")
    (where / f"{name}.sp").write_text(text)
    environment = dict(os.environ, PDK=budget.KIT, OMP_NUM_THREADS="1")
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


def pair_report(folder, pairs):
    nodes = list(dict.fromkeys(node for pair in pairs for node in pair if node != "0"))
    table = spice.read_table(folder / "unperturbed" / "pairs.txt", nodes)
    table["0"] = np.zeros_like(table["time"])
    return budget.pair_extremes(table, pairs, START)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", type=Path, help="folder of a ring run, holding ring.sp")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at a time")
    parser.add_argument("--out", type=Path, help="work folder (default build/budget/NAME_CORNER)")
    parser.add_argument("--step", type=float, default=AREA_STEP, help="relative area step of an npn13G2")
    parser.add_argument("--central", action="store_true", help="move every npn13G2 up and down by the step")
    parser.add_argument("--samples", type=Path, help="folder of the same corner's mismatch samples to compare")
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
        root = Path(os.environ["PDK_ROOT"]) / budget.KIT
        if not (root / SPICEINIT).is_file():
            raise BudgetError(f"{root / SPICEINIT} does not exist")
        observed = budget.sample_summary(budget.read_samples(arguments.samples)) if arguments.samples else None

        folder = (arguments.out or work_folder(arguments.run_folder)).resolve()
        if folder.exists():
            if any(folder.iterdir()) and not (folder / "ring.sp").is_file():
                raise BudgetError(f"{folder} holds files but no budget run")
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        deck = deck_path.read_text()
        (folder / "ring.sp").write_text(deck)
        # the kit's start-up file leaves ngspice on every core and writes six digits, too few for 0.01 ps edges
        (folder / ".spiceinit").write_text((root / SPICEINIT).read_text() + "\nset num_threads=1\nset numdgt=10\n")

        temp = budget.deck_temperature(deck)
        kit = budget.kit_mismatch(root)
        model = folder / f"{budget.AREA_MODEL}.lib"
        model.write_text(budget.area_model(kit["npn13g2"]))
        planned = budget.plan(deck, kit, model, arguments.step, arguments.central)
        pairs = budget.ring_pairs(deck)
        probes = list(dict.fromkeys(node for pair in pairs for node in pair if node != "0"))
        decks = {name: budget.control(text, planned.places, STEP, STOP, probes if name == "unperturbed" else ())
                 for name, text in planned.cases.items()}
        with ThreadPoolExecutor(arguments.jobs) as pool:
            futures = {name: pool.submit(simulate, folder, name, text) for name, text in decks.items()}
        failures, waves = [], {}
        for name, future in futures.items():
            try:
                waves[name] = future.result()
            except (spice.SimulationError, measure.MeasurementError) as failure:
                failures.append(str(failure))
        if failures:
            raise BudgetError("; ".join(failures))

        reference, period = budget.phase_edges(*waves["unperturbed"], START)
        edges = {name: budget.matching_edges(*wave, reference, period) for name, wave in waves.items()}
        moved = 1e12 * np.max(np.abs(edges["area_check"] - reference))
        if moved > CHECK_PS:
            raise BudgetError(f"an npn13G2 on the area model at area 1 moves an edge by {moved:.4f} ps")
        for source in planned.sources:
            up, down, percent = planned.steps[source.name]
            source.shift = 1e12 * budget.sensitivity(edges[up], edges[down], reference, period, percent)
        vce, vce_device, vbc, vbc_device = pair_report(folder, pairs)
    except (BudgetError, spice.SimulationError, measure.MeasurementError) as failure:
        sys.exit(f"mismatch_budget.py: {failure}")

    picoseconds = 1e12 * period
    own = 1e12 * budget.detrend(reference, period)
    how = f"central, +/-{arguments.step:.3g}" if arguments.central else f"+{arguments.step:.3g}"
    print(f"ring deck {deck_path} at {temp:g} C, {1e-9 / period:.4f} GHz, npn13G2 area steps {how}")
    print(f"unperturbed spacing error {np.max(np.abs(budget.spacing_deviation(own[None, :]))):.3f} ps, "
          f"duty deviation {np.max(np.abs(budget.duty_deviation(own[None, :], picoseconds))):.3f} %")
    print(f"area model at area 1: largest edge shift {moved:.4f} ps")
    print(f"ring pairs: smallest Vce {vce:.3f} V ({vce_device}), largest base-collector forward bias {vbc:.3f} V "
          f"({vbc_device})")
    print()
    print(f"{'source':22s} {'devices':>7s} {'sigma':>8s} {'largest shift':>15s}")
    for source in planned.sources:
        print(f"{source.name:22s} {source.places * source.count:7d} {source.sigma:6.3f} % "
              f"{np.max(np.abs(source.shift)):9.4f} ps/%")
    print()
    print(f"{'group':22s} {'spacing m+3s':>14s} {'duty m+3s':>12s}")
    for group in budget.GROUPS:
        members = [source for source in planned.sources if source.group == group]
        spacing, duty = budget.combine(members, picoseconds)
        print(f"{group:22s} {spacing:11.2f} ps {duty:10.2f} %")
    spacing, duty = budget.combine(planned.sources, picoseconds)
    print(f"{'mismatch alone':22s} {spacing:11.2f} ps {duty:10.2f} %")
    spacing, duty = budget.combine(planned.sources, picoseconds, offset=own)
    print(f"{'total':22s} {spacing:11.2f} ps {duty:10.2f} %")
    edges = budget.draw(planned.sources, offset=own)
    worst = np.max(np.abs(budget.spacing_deviation(edges)), axis=1)
    low, high = budget.duty_limits(edges, picoseconds)
    print(f"worst spacing error mean {worst.mean():.2f} ps, sigma {worst.std():.2f} ps; duty m-3s to m+3s "
          f"{low:.2f} to {high:.2f} %")

    if observed:
        print()
        print(f"{observed['count']} samples in {arguments.samples}: spacing error mean {observed['mean']:.2f} ps, "
              f"sigma {observed['sigma']:.2f} ps, m+3s {observed['spacing']:.2f} ps; duty {observed['duty_low']:.2f} "
              f"to {observed['duty_high']:.2f} % (m-3s to m+3s {observed['duty_low_3s']:.2f} to "
              f"{observed['duty_high_3s']:.2f} %, largest deviation m+3s {observed['duty']:.2f} %)")
        print(f"budget over samples: spacing {spacing / observed['spacing']:.3f}, duty {duty / observed['duty']:.3f}")
    print(f"\n{len(decks)} runs, {arguments.jobs} at a time, {time.time() - began:.0f} s")


if __name__ == "__main__":
    main()
