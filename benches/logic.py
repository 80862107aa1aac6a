#!/usr/bin/env python3
"""Logic bench: rovphase_ctrl in Icarus around the behavioural loop, one case after another, and the reset test."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HERE = Path(__file__).resolve().parent / "logic"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from rovphase.behaviour import RAIL_HIGH, RAIL_LOW, TARGET, tap_voltage  # noqa: E402

RTL = ROOT / "rtl" / "rovphase_ctrl.sv"
TABLES = ROOT / "tests" / "cases"
# the search holds each tap beside vmid for half of every count window
SEARCH_TAPS = (7, 8)
SEARCH_LEVEL = sum(tap_voltage(tap) for tap in SEARCH_TAPS) / len(SEARCH_TAPS)
WINDOW = 128
SEED = 1


class BenchError(Exception):
    pass


def figure(name, value):
    print(f"{name} = {value}", flush=True)


def search_frequency(table, code):
    """Ring frequency of code averaged over the two search taps, as a count window sees it."""
    return sum(table.frequency(code, tap_voltage(tap)) for tap in SEARCH_TAPS) / len(SEARCH_TAPS)


def counts(table):
    """Expected fb_cnt edges in a 128-cycle search window for every code."""
    return [WINDOW * search_frequency(table, code) / TARGET for code in range(16)]


def expected_bands(table):
    """The codes that the search may keep.

    The search ends on the highest code not above the target and keeps the next code up when its count is
    nearer. Counts are whole edges, so when the two codes lie within one edge of a tie either may be kept.
    """
    window = counts(table)
    below = [code for code in range(16) if window[code] <= WINDOW]
    code = max(below) if below else 0
    if code == 15:
        return {15}
    margin = abs(window[code + 1] - WINDOW) - abs(window[code] - WINDOW)
    if abs(margin) < 1:
        return {code, code + 1}
    return {code + 1} if margin < 0 else {code}


def lock_tap(table, code):
    """The preset tap nearest the vctrl at which code runs at the target."""
    taps = [tap_voltage(tap) for tap in range(16)]
    return min(range(16), key=lambda tap: abs(table.frequency(code, taps[tap]) - TARGET))


def beyond_top(table, fraction):
    """The table scaled so that code 15 runs at fraction of the target in the search."""
    return table.scaled(fraction * TARGET / search_frequency(table, 15))


def at_bottom(table, ratio):
    """The table scaled so that code 0 runs at ratio times the target in the search."""
    return table.scaled(ratio * TARGET / search_frequency(table, 0))


def two_codes(table, low, high, gain=None):
    """Codes 7 and 8 moved to low and high in the search, the other codes as they are.

    With gain (Hz a volt) the two codes tune linearly at that gain through their search frequency, otherwise
    they keep their own tuning.
    """
    for code, wanted in ((7, low), (8, high)):
        if gain is None:
            table = table.with_code(code, table.frequencies[code] + wanted - search_frequency(table, code))
        else:
            table = table.with_code(code, wanted + gain * (table.tunes[code] - SEARCH_LEVEL))
    return table


def near_top(table, volts, gain=600e6):
    """Codes 7 and 8 tuning at gain (Hz a volt), code 7 at the target with vctrl at volts above vmid and code 8
    two counts farther from the target in the search, so that the search keeps code 7."""
    low = TARGET - gain * (volts - SEARCH_LEVEL)
    high = 2 * TARGET - low + 2 * TARGET / WINDOW
    return two_codes(table, low, high, gain=gain)


def railed_top(table, shortfall, gain=0.005):
    """Every code below the target, code 15 reaching only 1 - shortfall of it with vctrl at the rail.

    Code 15 tunes at gain (a fraction of the target a volt), so little that the loop runs short by nearly
    the same amount from the changeover on, which is the hardest case for the lock detector.
    """
    top = table.frequency(14, RAIL_HIGH)
    table = table.scaled(0.9 * (1 - shortfall) * TARGET / top)
    tunes = table.tunes[15]
    return table.with_code(15, TARGET * (1 - shortfall - gain * (RAIL_HIGH - tunes)))


def railed_bottom(table, excess, gain=0.005):
    """Every code above the target, code 0 running 1 + excess of it with vctrl at the low rail.

    The mirror of railed_top: code 0 tunes at gain (a fraction of the target a volt), so the loop runs fast by
    nearly the same amount from the changeover on.
    """
    bottom = table.frequency(1, RAIL_LOW)
    table = table.scaled(1.1 * (1 + excess) * TARGET / bottom)
    tunes = table.tunes[0]
    return table.with_code(0, TARGET * (1 + excess + gain * (tunes - RAIL_LOW)))


def unknown_outputs(text):
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("the reset test printed no single unknown_outputs line")
    return int(found[0])


def summary(lines):
    """Failed checks and passed cases from the result lines, one JSON object a case."""
    failures, passed, cases = 0, 0, []
    for line in lines:
        if not line.strip():
            continue
        entry = json.loads(line)
        checks = entry["checks"]
        if not checks:
            raise BenchError(f"case {entry['case']} made no check")
        missed = sum(1 for _, ok in checks if not ok)
        failures += missed
        passed += missed == 0
        cases.append((entry["case"], checks))
    if not cases:
        raise BenchError("no case reported")
    return failures, passed, cases


def reset_test(folder):
    simulation = folder / "reset_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(simulation), str(HERE / "reset_test.v"), str(RTL)],
                   check=True, cwd=folder)
    run = subprocess.run(["vvp", "-n", str(simulation)], check=True, cwd=folder, capture_output=True, text=True)
    (folder / "reset_test.log").write_text(run.stdout + run.stderr)
    return unknown_outputs(run.stdout)


def cases(folder):
    from cocotb_tools.runner import get_runner

    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="rovphase_ctrl", build_dir=folder / "sim_build", always=True,
                 timescale=("1ns", "1ps"), log_file=folder / "build.log")
    runner.test(hdl_toplevel="rovphase_ctrl", test_module="cases", build_dir=folder / "sim_build",
                test_dir=folder, seed=SEED, log_file=folder / "cocotb.log",
                extra_env={"LOGIC_TABLES": str(TABLES), "LOGIC_RESULTS": str(results)})
    expected = len(re.findall(r"^@cocotb.test", (HERE / "cases.py").read_text(), re.MULTILINE))
    lines = results.read_text().splitlines() if results.exists() else []
    if len(lines) != expected:
        raise BenchError(f"{len(lines)} of {expected} cases reported, see {folder / 'cocotb.log'}")
    return summary(lines)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    try:
        failures, passed, reported = cases(folder)
    except SystemExit as error:
        raise BenchError(f"cocotb ended with {error.code}, see {folder / 'cocotb.log'}") from error
    for name, checks in reported:
        print(f"{'PASS' if all(ok for _, ok in checks) else 'MISS'} {name}")
        for what, ok in checks:
            print(f"    {'ok  ' if ok else 'miss'} {what}")
    figure("failures", failures)
    figure("passed_cases", passed)
    figure("unknown_outputs", reset_test(folder))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.CalledProcessError, OSError, ValueError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
