import math

import numpy as np
import pytest

from rovphase import budget, spice

PERIOD = 400e-12
STEP = 0.1e-12


def write_phases(path, time, differences):
    # wrdata layout: a time column before every vector, v(ph_pK) then v(ph_nK)
    columns = []
    for difference in differences:
        columns += [time, 1 + difference / 2, time, 1 - difference / 2]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def sine_phases(offset):
    time = np.arange(0, 3.5 * PERIOD, STEP)
    angle = [2 * np.pi * (time / PERIOD - k / 8) for k in range(8)]
    return time, [0.4 * np.sin(theta) + (offset if k == 3 else 0) for k, theta in enumerate(angle)]


def test_edges_of_a_sine_pair(tmp_path):
    offset = 0.05
    write_phases(tmp_path / "phases.txt", *sine_phases(offset))
    time, differences = budget.read_phases(tmp_path / "phases.txt")
    edges, period = budget.phase_edges(time, differences, 10e-12)

    # the offset phase crosses zero early on its way up and late on its way down
    early = math.asin(offset / 0.4) / (2 * np.pi) * PERIOD
    rises = PERIOD + np.arange(8) * PERIOD / 8
    falls = rises + PERIOD / 2
    rises[3] -= early
    falls[3] += early
    assert period == pytest.approx(PERIOD, abs=0.01e-12)
    assert edges[:8] == pytest.approx(rises, abs=0.01e-12)
    assert edges[8:] == pytest.approx(falls, abs=0.01e-12)


def test_edges_found_again_after_a_shift():
    time, differences = sine_phases(0.0)
    reference, period = budget.phase_edges(time, differences, 10e-12)
    later = [np.interp(time - 1e-12, time, difference) for difference in differences]
    edges = budget.matching_edges(time, later, reference, period)
    assert edges - reference == pytest.approx(np.full(16, 1e-12), abs=0.01e-12)


def test_detrend_removes_a_line_and_keeps_one_edge():
    times = budget.ideal_times(PERIOD)
    line = 3e-12 + 0.002 * times
    assert budget.detrend(line, PERIOD) == pytest.approx(np.zeros(16), abs=1e-18)

    error = np.zeros(16)
    error[5] = 1e-12
    kept = budget.detrend(line + error, PERIOD)
    leverage = 1 / 16 + (times[5] - times.mean()) ** 2 / np.sum((times - times.mean()) ** 2)
    assert kept[5] == pytest.approx(1e-12 * (1 - leverage), rel=1e-9)
    assert kept == pytest.approx(budget.detrend(error, PERIOD), abs=1e-20)


def test_rotation_to_the_next_stages():
    shift = np.arange(16.0)
    assert list(budget.rotate(shift, 1)) == [7, 0, 1, 2, 3, 4, 5, 6, 15, 8, 9, 10, 11, 12, 13, 14]
    assert list(budget.rotate(shift, 3)) == [5, 6, 7, 0, 1, 2, 3, 4, 13, 14, 15, 8, 9, 10, 11, 12]


def test_one_source_on_one_edge_gives_the_analytic_figure():
    # the rising edge of phase 0 alone: the largest spacing and duty deviations are both half-normal
    shift = np.zeros(16)
    shift[0] = 1.0
    source = budget.Source("one", "test", shift, 2.0, 1, 1)
    edges = budget.draw([source])
    assert np.std(edges[:, 0]) == pytest.approx(2.0, rel=0.02)
    assert np.all(edges[:, 1:] == 0)

    half_normal = 2.0 * (math.sqrt(2 / math.pi) + 3 * math.sqrt(1 - 2 / math.pi))
    spacing, duty = budget.combine([source], 400.0)
    assert spacing == pytest.approx(half_normal, rel=0.02)
    assert duty == pytest.approx(100 * half_normal / 400, rel=0.02)


def test_sources_in_every_place_and_count():
    shift = np.zeros(16)
    shift[8] = 1.0
    rows = budget.source_rows([budget.Source("tail", "test", shift, 0.5, 4, 3)])
    assert rows.shape == (12, 16)
    assert sorted(np.flatnonzero(rows.sum(axis=0))) == [8, 9, 10, 11]
    assert rows.sum() == pytest.approx(6.0)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="was not written"):
        budget.read_phases(tmp_path / "phases.txt")


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "phases.txt"
    write_phases(path, *sine_phases(0.0))
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:50] + " nan?"
    path.write_text("\n".join(lines))
    with pytest.raises(spice.SimulationError):
        budget.read_phases(path)


def test_short_wrdata_fails(tmp_path):
    path = tmp_path / "phases.txt"
    time, differences = sine_phases(0.0)
    write_phases(path, time, differences[:7])
    with pytest.raises(spice.SimulationError, match="columns"):
        budget.read_phases(path)
