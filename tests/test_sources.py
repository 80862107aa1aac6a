import math
from pathlib import Path

import numpy as np
import pytest

from rovphase import sources, spice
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


def test_stage_deck_names_hold_no_dots_or_brackets():
    device = sources.Device("xring.xph3.xqa[1]", "npn13g2", ("a", "b", "c", "0"), ("nx=1", "m=16"))
    assert sources.deck_name(2, device) == "x2_xring_xph3_xqa_1_"


def test_first_rising_crossing_and_its_slope():
    time = np.linspace(0, 1e-9, 2001)
    wave = 0.3 * np.sin(2 * np.pi * 2.5e9 * time - np.pi / 2)
    # rising through zero at 100 ps and 500 ps, falling at 300 ps and 700 ps
    moment, slope = sources.first_rising(time, wave, 150e-12)
    assert moment == pytest.approx(500e-12, abs=0.05e-12)
    assert slope == pytest.approx(0.3 * 2 * np.pi * 2.5e9, rel=1e-3)
    assert sources.first_rising(time, -wave, 150e-12)[0] == pytest.approx(300e-12, abs=0.05e-12)
    with pytest.raises(SimulationError):
        sources.first_rising(time, wave, 950e-12)


# the phase buffer as a stand-in with the cell's ports: the pair on inp drives outn
BUFFER = """
.subckt phase_buffer vcc vdd vss vbn en inp inn outp outn
xrb vbn vbl vss rppd w=1e-6 l=40e-6 m=1 b=0
xqa[1] outn inp tail vss npn13G2 Nx=1 m=16
xqb[1] outp inn tail vss npn13G2 Nx=1 m=16
xqt tail vbl te vss npn13G2 Nx=10
xrt te vss vss rppd w=10e-6 l=8.2e-6 m=1 b=0
xrlp vcc outp vss rppd w=4e-6 l=4.35e-6 m=1 b=0
xrln vcc outn vss rppd w=4e-6 l=4.35e-6 m=1 b=0
xcwp outp vss cparasitic C=4f
xcwn outn vss cparasitic C=4f
.ends
"""


def test_phase_buffer_stages_sweep_the_input_that_raises_their_output():
    text = BUFFER + (spice.ROOT / "spice/ring.spice").read_text()
    circuit = spice.ring_circuit(spice.RingRun(9, 0.55, 1, 1, "", kick=False, ladder=False))
    devices = [device for device in sources.flatten(text, circuit) if device.path.startswith(("xring.xph", "xload_"))]
    ring_nodes = []
    for number, stage in enumerate(sources.PHASE_BUFFERS):
        nodes, own, loads = sources.stage_network(devices, [stage.output, stage.negative], sources.BUFFER_RAILS)
        assert nodes == {f"ph_p{number}", f"ph_n{number}", f"xring.xph{number}.tail", f"xring.xph{number}.te"}
        assert sorted(device.path for device in loads) == [f"xload_n{number}", f"xload_p{number}",
                                                           f"xring.xph{number}.xcwn", f"xring.xph{number}.xcwp"]
        # the swept input is the base of the device on the negative output, so the difference rises with it
        [pulling] = [device for device in own if device.nodes[0] == stage.negative]
        assert pulling.nodes[1] == stage.adjust
        ring_nodes.append(stage.adjust)
    # phase k and k + 4 take the two sides of one ring stage
    assert ring_nodes == ["xring.s1p", "xring.s2p", "xring.s3p", "xring.s4p",
                          "xring.s1n", "xring.s2n", "xring.s3n", "xring.s4n"]
