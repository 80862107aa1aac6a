#!/usr/bin/env python3
"""Ring drift at one corner: the band chosen at vmid and 27 C, held at -40 C and 125 C across vctrl 0.4 to 0.8 V."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import ring  # noqa: E402
from rovphase import measure, spice, start  # noqa: E402

TARGET = 2.5e9
CHOICE_TEMP = 27
TEMPS = (-40, 125)
TUNES = (0.4, 0.6, 0.8)
# vmid from an rppd divider of vdd: with the preset ladder and its own bias, one tt run found no operating point at 125 C
LADDER = False


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def next_code(middle, ratio, target=TARGET):
    """The band to try next in the search for the highest band at or below target at vmid, or None when found.

    middle maps band codes to their frequency at vmid.
    """
    if not all(math.isfinite(frequency) and frequency > 0 for frequency in middle.values()):
        raise measure.MeasurementError("a band frequency at vmid is not a positive number")
    below = [code for code, frequency in middle.items() if frequency <= target]
    above = [code for code, frequency in middle.items() if frequency > target]
    low = max(below) if below else -1
    high = min(above) if above else 16
    if high <= low:
        raise measure.MeasurementError("the band frequencies at vmid do not rise with the code")
    if high == low + 1 or low == 15 or high == 0:
        return None
    nearest = min(middle, key=lambda code: abs(math.log(middle[code] / target)))
    guess = nearest + math.floor(math.log(target / middle[nearest]) / math.log(ratio))
    if guess <= low:
        guess = low + 1
    return min(guess, high - 1)


def choose_band(corner, state):
    """The highest band at or below 2.5 GHz at vmid and 27 C (band 0 when every band runs faster)."""
    middle, code, guess = {}, 8, TARGET
    with spice.RingSession(corner, state, temp=CHOICE_TEMP, ladder=LADDER) as session:
        while code is not None:
            middle[code], _, _ = spice.frequency_run(corner, code, TUNES[1], state, 1 / guess, temp=CHOICE_TEMP,
                                                     ladder=LADDER, session=session)
            last, code = code, next_code(middle, ring.band_ratio(middle))
            if code is not None:
                guess = middle[last] * ring.band_ratio(middle) ** (code - last)
    below = [code for code, frequency in middle.items() if frequency <= TARGET]
    code = max(below) if below else 0
    return code, middle[code]


def held(corner, code, frequency):
    """Frequency at the band, each of TEMPS by each of TUNES."""
    table = np.zeros((len(TEMPS), len(TUNES)))
    for row, temp in enumerate(TEMPS):
        state = start.bias_state(corner, temp=temp)
        period = 1.1 / frequency
        with spice.RingSession(corner, state, temp=temp, ladder=LADDER) as session:
            for column, tune in enumerate(TUNES):
                table[row, column], _, _ = spice.frequency_run(corner, code, tune, state, period, temp=temp,
                                                               ladder=LADDER, session=session)
                period = 1 / table[row, column]
    return table


def figures(table, target=TARGET):
    """Drift figures, in % of the target, from the frequencies at TEMPS (rows) by vctrl 0.4, 0.6 and 0.8 V."""
    table = np.asarray(table, dtype=float)
    if table.shape != (len(TEMPS), len(TUNES)) or not np.all(np.isfinite(table)):
        raise measure.MeasurementError("the drift table is not two temperatures by three vctrl values")
    if np.any((table <= spice.LOWEST) | (table >= spice.HIGHEST)):
        raise measure.MeasurementError("a ring frequency lies outside 0.5 to 10 GHz")
    found = {f"f_{'cold' if temp < CHOICE_TEMP else 'hot'}_{round(100 * tune):03d}_ghz": table[row, column] / 1e9
             for row, temp in enumerate(TEMPS) for column, tune in enumerate(TUNES)}
    found["drift_pct"] = 100 * abs(table[1, 1] - table[0, 1]) / target
    found["reach_low_pct"] = measure.worst(100 * (target - table[:, 0]) / target, largest=False)
    found["reach_high_pct"] = measure.worst(100 * (table[:, -1] - target) / target, largest=False)
    return found


def main():
    try:
        corner = spice.Corner.from_environment()
        code, frequency = choose_band(corner, start.bias_state(corner, temp=CHOICE_TEMP))
        found = figures(held(corner, code, frequency))
    except (spice.SimulationError, measure.MeasurementError) as failure:
        sys.exit(f"drift.py: {failure}")
    print(f"drift at {corner.name}: band {code} at {frequency / 1e9:.4f} GHz at vmid and 27 C, "
          f"{spice.cpu_seconds():.0f} CPU s", file=sys.stderr)
    figure("band_code", code)
    for name, value in found.items():
        figure(name, value)


if __name__ == "__main__":
    main()
