#!/usr/bin/env python3
"""Ring at 2.5 GHz for one corner and mismatch sample: phase spacing, duty and npn13G2 Vce at the buffer outputs."""

import dataclasses
import math
import os
import sys
from pathlib import Path

# one thread for numpy too, whose default thread pool costs half a CPU second at import, once a sample
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rovphase import measure, spice, start  # noqa: E402

TARGET = 2.5e9
MIDDLE = 0.6
TUNE_LOW, TUNE_HIGH = 0.4, 0.8
# starting guesses: frequency ratio of adjacent bands, from the tuning bench at tt, and gain a volt relative to the
# frequency near vmid at 2.5 GHz, from the vctrl steps of four mismatch samples of this bench at each corner; the
# gain near vmid is about 1.4 times the tuning bench's over 0.4 to 0.8 V
BAND_RATIO = 1.065
RELATIVE_GAIN = 0.25
CORNER_GAIN = {"tt": 0.45, "ss": 0.36, "ff": 0.56}
# first band tried, the nominal band of 2.5 GHz on the drawn core (core bench); a sample's search moves on from it
START_BAND = {"tt": 9, "ss": 12, "ff": 6}
TOLERANCE = 0.004
# a band whose vmid frequency lies this close to the target reaches it within vctrl 0.4 to 0.8 V
REACH = 0.04
FINE_STEPS = 200
CYCLES = 1
# vmid from an rppd divider of vdd cuts each run's CPU time by a third; the search finds the vctrl of 2.5 GHz against
# it, so vmid moves only the printed vctrl, not the spacing, duty or Vce at 2.5 GHz
LADDER = False


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def ring_pairs(corner):
    text = corner.netlist.read_text() + (spice.ROOT / "spice/ring.spice").read_text()
    return spice.npn_pairs(text, spice.RING)


def next_code(middle, ratio=BAND_RATIO, target=TARGET):
    """The band to try next, predicted from the measured band nearest the target and the band ratio.

    middle maps band codes to their frequency at vmid. Returns None when a measured band lies within REACH of the
    target, or when the prediction leads back to a measured band.
    """
    nearest = min(middle, key=lambda code: abs(math.log(middle[code] / target)))
    if abs(math.log(middle[nearest] / target)) < math.log(1 + REACH):
        return None
    guess = min(max(nearest + round(math.log(target / middle[nearest]) / math.log(ratio)), 0), 15)
    if guess in middle:
        guess = nearest + (1 if middle[nearest] < target else -1)
    return guess if 0 <= guess <= 15 and guess not in middle else None


def band_ratio(middle):
    """Frequency ratio of adjacent bands at vmid, from the two measured bands nearest each other."""
    codes = sorted(middle)
    if len(codes) < 2:
        return BAND_RATIO
    _, low, high = min((b - a, a, b) for a, b in zip(codes, codes[1:]))
    ratio = (middle[high] / middle[low]) ** (1 / (high - low))
    return ratio if 1.005 < ratio < 1.5 else BAND_RATIO


def phase_timing(time, differences, start, cycles=CYCLES):
    """Period, spacing of each phase to the next and duty of each phase, averaged over cycles after start.

    differences holds v(ph_pK) - v(ph_nK) for K = 0 to 7. Spacing k runs from a rising edge of phase k to the next
    rising edge of phase k+1 (of phase 0 for the last); duty k is the share of phase k's period spent high.
    """
    count = len(differences)
    rises = [measure.rising_edges(time, difference, 0.0) for difference in differences]
    falls = [measure.rising_edges(time, -np.asarray(difference, dtype=float), 0.0) for difference in differences]

    def after(phase, edges, moment, what):
        later = edges[phase][edges[phase] > moment]
        if later.size == 0:
            raise measure.MeasurementError(f"no {what} edge of phase {phase} after {moment * 1e9:.4f} ns")
        return later[0]

    periods, spacing, duty = np.zeros(count), np.zeros(count), np.zeros(count)
    for phase in range(count):
        rise = start
        for _ in range(cycles):
            rise = after(phase, rises, rise, "rising")
            fall = after(phase, falls, rise, "falling")
            again = after(phase, rises, fall, "rising")
            spacing[phase] += after((phase + 1) % count, rises, rise + 1e-12, "rising") - rise
            duty[phase] += 100 * (fall - rise) / (again - rise)
            periods[phase] += again - rise
    period, spacing, duty = periods.mean() / cycles, spacing / cycles, duty / cycles
    if np.any(spacing >= 2 * period / count) or np.ptp(periods) / cycles > 0.01 * period:
        raise measure.MeasurementError("the phases do not follow each other at one period")
    return period, spacing, duty


def spacing_error(period, spacing):
    """Largest distance of a phase spacing from an eighth of the period, in seconds."""
    spacing = np.asarray(spacing, dtype=float)
    if not (np.isfinite(period) and np.all(np.isfinite(spacing))):
        raise measure.MeasurementError("a phase spacing or the period is not finite")
    return float(np.max(np.abs(spacing - period / len(spacing))))


def tune(corner, state, session):
    """Band and vctrl that put the ring within TOLERANCE of 2.5 GHz, as (band, volts, frequency).

    The band is the measured one whose vmid frequency lies nearest 2.5 GHz. The last ring run is at the returned
    setting, because the fine run starts from its state.
    """
    middle, code, guess = {}, START_BAND.get(corner.name, 8), TARGET
    while code is not None:
        middle[code], _, _ = spice.frequency_run(corner, code, MIDDLE, state, 1 / guess, ladder=LADDER,
                                                 session=session)
        last, code = code, next_code(middle, band_ratio(middle))
        if code is not None:
            guess = middle[last] * band_ratio(middle) ** (code - last)
    code = min(middle, key=lambda code: abs(math.log(middle[code] / TARGET)))
    if last == code and abs(middle[code] / TARGET - 1) < TOLERANCE:
        return code, MIDDLE, middle[code]

    volts, frequency = MIDDLE, middle[code]
    gain = CORNER_GAIN.get(corner.name, RELATIVE_GAIN) * frequency
    for _ in range(5):
        step = (TARGET - frequency) / gain
        if volts + step < TUNE_LOW or volts + step > TUNE_HIGH:
            raise measure.MeasurementError(f"band {code} would need vctrl {volts + step:.3f} V for 2.5 GHz")
        volts, earlier, before = volts + step, frequency, volts
        frequency, _, _ = spice.frequency_run(corner, code, volts, state, 1 / TARGET, ladder=LADDER,
                                              session=session)
        if abs(frequency / TARGET - 1) < TOLERANCE:
            return code, volts, frequency
        if (frequency - earlier) / (volts - before) > 0.05 * TARGET:
            gain = (frequency - earlier) / (volts - before)
    raise measure.MeasurementError(f"band {code} did not come within {TOLERANCE:.1%} of 2.5 GHz")


def fine(corner, code, volts, frequency, pairs):
    """Spacing, duty and Vce from a fine run that continues the last ring run's state."""
    period = 1 / frequency
    body = spice.ring_body(spice.RingRun(code, volts, 1, 1, "", ladder=LADDER))
    text = corner.netlist.read_text() + (spice.ROOT / "spice/ring.spice").read_text()
    state = spice.ring_state(corner, spice.bench_devices(text, body), spice.idle_devices(text, body))
    probes = tuple(dict.fromkeys(node for pair in pairs for node in pair if node != "0"))
    settle = 0.2 * period
    setting = spice.RingRun(code, volts, period / FINE_STEPS, settle + (CYCLES + 1.1) * period, state,
                            kick=False, probes=probes, ladder=LADDER)
    table, seconds = spice.ring_run(corner, setting)
    differences = [table[f"ph_p{k}"] - table[f"ph_n{k}"] for k in range(8)]
    period, spacing, duty = phase_timing(table["time"], differences, settle)
    if abs(period * frequency - 1) > 0.01:
        raise measure.MeasurementError(f"the fine run's period {period * 1e12:.2f} ps does not continue the "
                                       f"coarse run's {1e12 / frequency:.2f} ps")
    vce, device = spice.vce_max(table, pairs)
    return period, spacing, duty, vce, device, seconds


def main(arguments=sys.argv[1:]):
    try:
        corner = spice.Corner.from_environment()
        if arguments[:1] == ["--schematic"] and len(arguments) == 2:
            # a configuration that lists the drawn core alone takes the other blocks from their schematics
            netlist = corner.folder / "cells_with_schematics.spice"
            drawn = corner.unfolded or corner.netlist
            netlist.write_text(drawn.read_text() + "\n" + spice.schematic_cells(arguments[1].split(",")))
            corner = spice.fold_corner(dataclasses.replace(corner, netlist=netlist))
        elif arguments:
            raise spice.SimulationError(f"unknown arguments {' '.join(arguments)} (use --schematic CELL,CELL)")
        state = start.bias_state(corner)
        with spice.RingSession(corner, state, ladder=LADDER) as session:
            code, volts, frequency = tune(corner, state, session)
        period, spacing, duty, vce, device, _ = fine(corner, code, volts, frequency, ring_pairs(corner))
        error = spacing_error(period, spacing)
    except (spice.SimulationError, measure.MeasurementError) as failure:
        sys.exit(f"ring.py: {failure}")
    core = spice.parse_nodes(state)
    print(f"ring at {corner.name}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}: band {code}, vctrl {volts:.4f} V, {1e-9 / period:.4f} GHz, "
          f"bias pg {core.get('xbias.pg', float('nan')):.5f} V, spacings "
          f"{' '.join(f'{s * 1e12:.2f}' for s in spacing)} ps, largest Vce {vce:.3f} V at {device}, "
          f"{spice.cpu_seconds():.0f} CPU s", file=sys.stderr)
    figure("band_code", code)
    figure("vctrl_v", volts)
    figure("f_ghz", 1e-9 / period)
    figure("spacing_error_ps", error * 1e12)
    figure("duty_min_pct", duty.min())
    figure("duty_max_pct", duty.max())
    figure("vce_max_v", vce)


if __name__ == "__main__":
    main()
