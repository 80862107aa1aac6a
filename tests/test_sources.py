import math
from pathlib import Path

import numpy as np
import pytest

from rovphase import sources
from rovphase.measure import MeasurementError
from rovphase.spice import SimulationError

CASE = Path(__file__).parent / "cases" / "noise_sources.raw.txt"
GRID = np.logspace(4, 8, 41)


# flicker fit

def test_fit_recovers_white_and_flicker():
    white, flicker = 2e-22, 3e-17
    found = sources.flicker_fit(GRID, white + flicker / GRID)
    assert found[0] == pytest.approx(white, rel=0.02)
    assert found[1] == pytest.approx(flicker, rel=0.02)


def test_fit_of_pure_white_leaves_no_flicker():
    white, flicker = sources.flicker_fit(GRID, np.full_like(GRID, 5e-23))
    assert white == pytest.approx(5e-23, rel=0.02)
    # the flicker term must add under 0.1% at the band's lowest frequency
    assert flicker / 1e4 < 1e-3 * white


def test_fit_of_pure_flicker_leaves_no_white():
    white, flicker = sources.flicker_fit(GRID, 4e-17 / GRID)
    assert flicker == pytest.approx(4e-17, rel=0.02)
    assert white < 1e-3 * 4e-17 / 1e8


def test_fit_keeps_to_its_band():
    # a rise above 100 MHz must not leak into the fit
    frequency = np.logspace(4, 9, 51)
    density = 1e-22 + 2e-17 / frequency + 1e-22 * (frequency > 1.5e8) * (frequency / 1e8) ** 2
    white, flicker = sources.flicker_fit(frequency, density)
    assert white == pytest.approx(1e-22, rel=0.02)
    assert flicker == pytest.approx(2e-17, rel=0.02)


@pytest.mark.parametrize("density", [np.zeros(41), np.full(41, -1e-22), np.full(41, np.nan)])
def test_fit_refuses_a_density_that_is_not_positive(density):
    with pytest.raises(MeasurementError):
        sources.flicker_fit(GRID, density)


def test_fit_refuses_a_band_without_points():
    with pytest.raises(MeasurementError):
        sources.flicker_fit(GRID, np.full_like(GRID, 1e-22), band=(1e9, 1e10))


# integrals and edge jitter

def test_integral_of_white_and_flicker_is_exact():
    white, flicker = 3e-22, 5e-17
    found = sources.band_integral(GRID, white + flicker / GRID, 1e5, 1e7)
    assert found == pytest.approx(white * (1e7 - 1e5) + flicker * math.log(100), rel=0.01)


def test_edge_jitter_of_a_one_pole_spectrum():
    level, pole, slope = 1e-14, 1e9, 2e10
    frequency = np.logspace(6, 11, 101)
    density = level / (1 + (frequency / pole) ** 2)
    expected = math.sqrt(level * pole * (math.atan(1e11 / pole) - math.atan(1e6 / pole))) / slope
    assert sources.edge_jitter(frequency, density, slope) == pytest.approx(expected, rel=0.01)
    assert sources.edge_jitter(frequency, density, -slope) == pytest.approx(expected, rel=0.01)
    # about 198 fs, so that a factor of 2 in power or in slope shows
    assert 190e-15 < expected < 205e-15


def test_edge_jitter_refuses_a_flat_edge():
    with pytest.raises(MeasurementError):
        sources.edge_jitter(GRID, np.full_like(GRID, 1e-14), 0.0)


def test_integral_refuses_a_band_outside_the_spectrum():
    with pytest.raises(MeasurementError):
        sources.band_integral(GRID, np.full_like(GRID, 1e-22), 1e3, 1e6)


# raw files

def test_raw_file_keeps_names_with_spaces():
    [(name, names, values)] = sources.read_raw(CASE)
    assert name == "Noise Spectral Density Curves"
    assert names[0] == "frequency"
    assert "onoise_n.xfilter.xr1.nr1_body thermal noise" in names
    assert "onoise_n.xfilter.xr1.nr1_end 1 resistance thermal noise" in names
    assert values.shape == (3, 11)
    assert values[:, 0] == pytest.approx([1e4, 1e5, 1e6])


def test_device_densities_group_the_mechanisms():
    frequency, names, values = sources.noise_plot(CASE)
    devices = sources.device_densities(names, values)
    assert sorted(devices) == ["n.xfilter.xr1.nr1", "n.xpump.xm1.nsg13_lv_nmos", "r.xbias.xq1.rt"]
    assert devices["n.xfilter.xr1.nr1"] == pytest.approx(np.full(3, 4e-18 + 2.5e-19))
    assert devices["n.xpump.xm1.nsg13_lv_nmos"][0] == pytest.approx(1.6e-17 + 1e-18)
    kept = sources.physical(devices)
    assert "r.xbias.xq1.rt" not in kept and len(kept) == 2
    assert sources.instance("n.xpump.xm1.nsg13_lv_nmos") == "xpump.xm1"
    assert sources.instance("r.xbias.xq1.rt") == "xbias.xq1"


def test_device_densities_refuse_a_plot_that_does_not_add_up():
    frequency, names, values = sources.noise_plot(CASE)
    values = values.copy()
    values[:, names.index("onoise_n.xfilter.xr1.nr1")] *= 2
    with pytest.raises(SimulationError):
        sources.device_densities(names, values)


def test_truncated_raw_file_is_refused(tmp_path):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "cut.raw"
    path.write_text("\n".join(lines[:-6]) + "\n")
    with pytest.raises(SimulationError):
        sources.read_raw(path)
    path.write_text("\n".join(lines[:12]) + "\n")
    with pytest.raises(SimulationError):
        sources.read_raw(path)


@pytest.mark.parametrize("old, new", [
    ("\t2.", "\tx2."),
    ("No. Points: 3", "No. Points: 4"),
    ("No. Variables: 11", "No. Variables: 12"),
    ("\t5\tonoise_n.xfilter.xr1.nr1\t", "\t6\tonoise_n.xfilter.xr1.nr1\t"),
    ("Flags: real", "Flags: complex"),
])
def test_garbled_raw_file_is_refused(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SimulationError):
        sources.read_raw(path)


def test_missing_raw_file_is_refused(tmp_path):
    with pytest.raises(SimulationError):
        sources.read_raw(tmp_path / "absent.raw")


# stages and crossings

NETLIST = """
.subckt inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
.subckt nand y a b vdd vss
xp1 y a vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2 y b vdd vdd sg13_lv_pmos w=2u l=0.13u
xn1 y a mid vss sg13_lv_nmos w=1u l=0.13u
xn2 mid b vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""
BODY = """
xfirst n1 in vdd 0 inv
xgate n2 n1 en vdd 0 nand
xlast out n2 vdd 0 inv
xload n2 0 cparasitic c=5f
"""


def test_stage_is_its_channel_connected_devices_and_loads():
    devices = sources.flatten(NETLIST, BODY)
    nodes, own, loads = sources.stage_network(devices, ["n2"])
    assert nodes == {"n2", "xgate.mid"}
    assert sorted(device.path for device in own) == ["xgate.xn1", "xgate.xn2", "xgate.xp1", "xgate.xp2"]
    assert sorted(device.path for device in loads) == ["xlast.xn", "xlast.xp", "xload"]
    assert next(device for device in own if device.path == "xgate.xn1").nodes == ("n2", "n1", "xgate.mid", "0")


def test_crossings_give_time_and_signed_slope():
    time = np.linspace(0, 100e-12, 101)
    wave = np.clip((time - 20e-12) * 20e9, 0, 1.2) - np.clip((time - 70e-12) * 40e9, 0, 1.2)
    times, slopes = sources.crossings(time, wave, 0.6)
    assert times == pytest.approx([50e-12, 85e-12], abs=1e-15)
    assert slopes == pytest.approx([20e9, -40e9], rel=1e-6)
