#!/usr/bin/env python3
"""Band steps at one corner: the ring's frequency error as each count window of the search opens, after the search's
own steps, after steps across the whole range and after the bias enable, and the frequency step that the rise of
locked leaves, from ring_tune, the bias cell and filter_preset on transistors with the ring's tails."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rovphase import band_step, measure, relock, spice, start  # noqa: E402

# the slowest code at ss runs near 1 GHz, so the first window is sized for it
FIRST_PERIOD = 1 / 0.9e9
# the rise of locked is judged from here on, past the few tens of ns of its edges, which move the loop's phase by
# a small fraction of what the step that stays on the filters moves it
SETTLED_EDGES = 0.1e-6
# the record for the model and the logic bench keeps every tenth point, 10 ns apart
RECORD_EVERY = 10


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def code_frequencies(corner, state, vctrl, vmid):
    """Ring frequency of every code at the search's vctrl and vmid."""
    held = spice.held_vmid(corner.netlist.read_text(), vmid)
    found, period, seconds = [], FIRST_PERIOD, 0.0
    with spice.RingSession(corner, state, ladder=False, held=held) as session:
        for code in range(16):
            frequency, _, spent = spice.frequency_run(corner, code, vctrl, state, period, ladder=False, held=held,
                                                      session=session)
            found.append(frequency)
            seconds += spent
            period = 1 / frequency
    found = np.array(found)
    if np.any(np.diff(found) <= 0):
        raise measure.MeasurementError("the ring frequency does not rise with the band code")
    return found, seconds


def main():
    corner = spice.Corner.from_environment()
    sequence = relock.Sequence.from_rtl(relock.RTL.read_text(), relock.COUNTS)
    state = start.bias_state(corner)
    shares, values, seconds = band_step.run_steps(corner, state, sequence)
    tails = band_step.tails(corner.netlist.read_text())
    _, _, more = spice.run(corner, "band_powerup", tails + band_step.powerup_deck(sequence), levels=[])
    frequencies, ring_seconds = code_frequencies(corner, state, values["settled_vctrl"], values["settled_vmid"])
    response = band_step.response(corner.folder, shares, sequence=sequence)

    np.savetxt(corner.folder / "band_step_codes.txt", np.column_stack([np.arange(16), shares, frequencies]),
               header="code interp_share frequency_hz (settled, vctrl held at the search tap)", comments="")
    names = list(response.codes)
    every = slice(None, None, RECORD_EVERY)
    np.savetxt(corner.folder / "band_step_response.txt",
               np.column_stack([response.time[every], *(codes[every] for codes in response.codes.values())]),
               fmt="%.7g", header="time_s " + " ".join(names) + " (effective band code after each step or ring_en)",
               comments="")

    opening = sequence.trial_wait * relock.CLOCK
    window = (opening, opening + sequence.window * relock.CLOCK)
    search, counts = [], []
    for code, after in band_step.SEARCH_STEPS:
        run = f"{code}_{after}"
        search.append(response.error_pct(frequencies, run, after, opening))
        counts.append(response.count_error(frequencies, run, after, *window))
        figure(f"error_{run}_pct", search[-1])
    code = band_step.POWERUP_CODE
    powerup = response.error_pct(frequencies, "powerup", code, opening)
    counts.append(response.count_error(frequencies, "powerup", code, *window))
    figure("powerup_error_pct", powerup)
    spread = []
    for code, after in band_step.RANGE_STEPS:
        run = f"{code}_{after}"
        spread.append(response.error_pct(frequencies, run, after, opening))
        figure(f"error_{run}_pct", spread[-1])
    steps = []
    for code in band_step.LOCK_CODES:
        moved = [abs(response.error_pct(frequencies, f"lock_{code}", code, moment))
                 for moment in response.time if moment >= SETTLED_EDGES]
        steps.append(max(moved))
        figure(f"lock_step_{code}_pct", steps[-1])

    figure("search_error_max_pct", measure.worst(np.abs(search)))
    figure("powerup_error_abs_pct", abs(powerup))
    figure("range_error_max_pct", measure.worst(np.abs(spread)))
    figure("count_error_max", measure.worst(np.abs(counts)))
    figure("lock_step_max_pct", measure.worst(steps))
    figure("cpu_minutes", (seconds + more + ring_seconds) / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as failure:
        sys.exit(f"band_step.py: {failure}")
