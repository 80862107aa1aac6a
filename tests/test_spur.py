import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from rovphase import spur
from rovphase.measure import MeasurementError
from rovphase.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
F = spur.F_REF
PERIOD = 1 / F


def uneven_times(stop, seed=7):
    """Sample times as a transient gives them: dense around the edges of each cycle, sparse between."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(2e-12, 40e-12, int(stop / 10e-12))
    times = np.concatenate([[0.0], np.cumsum(steps)])
    edges = np.arange(0.0, stop, PERIOD) + PERIOD / 4
    dense = (edges[:, None] + np.linspace(-50e-12, 300e-12, 71)[None, :]).ravel()
    times = np.unique(np.concatenate([times[times < stop], dense[dense < stop], [stop]]))
    return times


def synthetic_vctrl(times, amplitude, phase=0.7, slope=2e-3 / 1e-6, offset=0.6):
    omega = 2 * np.pi * F
    return (offset + slope * times + amplitude * np.sin(omega * times + phase)
            + 0.6 * amplitude * np.sin(2 * omega * times + 0.3) + 0.3 * amplitude * np.cos(5 * omega * times))


# ripple
@pytest.mark.parametrize("amplitude", [50e-6, 3e-6])
def test_ripple_amplitude_of_a_known_tone(amplitude):
    # 5.4 cycles, of which the part cycle at the start must be left out, on a trend of 13 mV a cycle
    times = uneven_times(5.4 * PERIOD)
    value = synthetic_vctrl(times, amplitude)
    found = spur.ripple_amplitude(times, value, F, 4)
    assert found == pytest.approx(amplitude, rel=0.01)
    assert spur.ripple_amplitude(times, value, F) == pytest.approx(amplitude, rel=0.01)


def test_ripple_amplitude_reads_the_fundamental_alone():
    times = uneven_times(3 * PERIOD)
    omega = 2 * np.pi * F
    value = 0.6 + 80e-6 * np.cos(2 * omega * times) + 20e-6 * np.sin(omega * times)
    assert spur.ripple_amplitude(times, value, F, 3) == pytest.approx(20e-6, rel=0.01)


def test_ripple_amplitude_refuses_garbled_records():
    times = uneven_times(4 * PERIOD)
    value = synthetic_vctrl(times, 50e-6)
    with pytest.raises(MeasurementError):
        spur.ripple_amplitude(times[::200], value[::200], F, 3)
    broken = value.copy()
    broken[len(broken) // 2] = np.nan
    with pytest.raises(MeasurementError):
        spur.ripple_amplitude(times, broken, F, 3)
    short = times < 0.8 * PERIOD
    with pytest.raises(MeasurementError):
        spur.ripple_amplitude(times[short], value[short], F)
    one = times <= 1.5 * PERIOD
    with pytest.raises(MeasurementError):
        spur.ripple_amplitude(times[one], value[one], F)
    with pytest.raises(MeasurementError):
        spur.ripple_amplitude(times, value, F, 5)
    with pytest.raises(MeasurementError):
        spur.ripple_amplitude(times[::-1], value[::-1], F, 3)
    with pytest.raises(MeasurementError):
        spur.ripple_amplitude(times, value[:-1], F, 3)


# conversion
def test_spur_matches_the_sideband_of_a_modulated_clock():
    carrier, kvco, amplitude = 2.5e9, 795e6, 40e-6
    rate = 256 * F
    count = 16 * 256
    times = np.arange(count) / rate
    frequency = carrier + kvco * amplitude * np.cos(2 * np.pi * F * times)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2) / rate])
    spectrum = np.abs(np.fft.fft(np.exp(1j * phase))) ** 2
    middle = round(carrier / rate * count)
    side = round(F / rate * count)
    assert np.argmax(spectrum) == middle
    expected = spur.spur_dbc(kvco, amplitude, F)
    for sideband in (middle - side, middle + side):
        assert 10 * np.log10(spectrum[sideband] / spectrum[middle]) == pytest.approx(expected, abs=0.5)
    assert expected == pytest.approx(-79.85, abs=0.01)


@pytest.mark.parametrize("arguments", [(0, 40e-6, F), (795e6, 0.0, F), (795e6, 40e-6, 0), (-795e6, 40e-6, F),
                                       (795e6, -40e-6, F), (math.nan, 40e-6, F), (795e6, math.inf, F),
                                       (795e6, 40e-6, math.nan), (795e6, None, F)])
def test_spur_refuses_bad_inputs(arguments):
    with pytest.raises(MeasurementError):
        spur.spur_dbc(*arguments)


# charge and widths
def pulse_train(times, start, width, height, edge=20e-12, cycles=None):
    """Trapezoid pulses once a period from start, width measured at half height."""
    value = np.zeros_like(times)
    for index in range(cycles or int(times[-1] / PERIOD) + 1):
        begin = start + index * PERIOD - edge / 2
        rise = np.clip((times - begin) / edge, 0, 1)
        fall = np.clip((times - begin - width) / edge, 0, 1)
        value += height * (rise - fall)
    return value


def test_cycle_charges_and_widths_of_known_pulses():
    times = uneven_times(4 * PERIOD)
    up = pulse_train(times, PERIOD / 4, 150e-12, 1.2)
    dn = pulse_train(times, PERIOD / 4 - 3e-12, 160e-12, 1.2)
    current = pulse_train(times, PERIOD / 4, 150e-12, 60e-6) - pulse_train(times, PERIOD / 4 - 3e-12, 160e-12, 58e-6)
    charges = spur.cycle_charges(times, current, times[-1], 3)
    assert charges == pytest.approx(np.full(3, 60e-6 * 150e-12 - 58e-6 * 160e-12), rel=1e-3)
    table = {"time": times, "up": up, "dn": dn}
    up_width, dn_width = spur.widths(table, 1.2, 3)
    assert up_width == pytest.approx(150e-12, abs=0.1e-12)
    assert dn_width == pytest.approx(160e-12, abs=0.1e-12)


def test_widths_refuse_a_silent_side():
    times = uneven_times(4 * PERIOD)
    table = {"time": times, "up": pulse_train(times, PERIOD / 4, 150e-12, 1.2), "dn": np.zeros_like(times)}
    with pytest.raises(MeasurementError):
        spur.widths(table, 1.2, 3)


def test_integral_refuses_a_window_outside_the_record():
    times = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasurementError):
        spur.integral(times, np.ones_like(times), 0.5e-9, 1.5e-9)
    assert spur.integral(times, np.ones_like(times), 0.25e-9, 0.75e-9) == pytest.approx(0.5e-9)


def test_measure_refuses_a_bad_pump_current():
    for icp in (math.nan, 0.0, -61e-6, 1.0):
        with pytest.raises(MeasurementError):
            spur.measure(None, "", 0.6, icp, 0.5e-12)


def fake_run(times, waves):
    def run(corner, name, body, levels, kit):
        columns = [column for wave in waves for column in (times, wave)]
        np.savetxt(corner.folder / f"{name}_waves.txt", np.column_stack(columns))
        return {"points": times.size}, corner.folder / f"{name}.log", 1.5
    return run


def test_run_charge_adds_the_preset_to_the_pump(tmp_path, monkeypatch):
    corner = SimpleNamespace(folder=tmp_path, vdd=1.2)
    times = uneven_times(5 * PERIOD)
    up = pulse_train(times, PERIOD / 4, 150e-12, 1.2)
    pump = pulse_train(times, PERIOD / 4, 150e-12, 60e-6) - pulse_train(times, PERIOD / 4, 152e-12, 59e-6)
    preset = np.full_like(times, 2e-9)
    waves = [np.full_like(times, 0.6), pump, preset, up, up]
    monkeypatch.setattr(spur.spice, "run", fake_run(times, waves))
    result = spur.simulate(corner, "spur_1", 0.6, 0.0, 5, "", 0.5e-12)
    pulses = 60e-6 * 150e-12 - 59e-6 * 152e-12
    assert result.charge == pytest.approx(pulses + 2e-9 * PERIOD, rel=1e-3)
    assert result.leak == pytest.approx(2e-9 * PERIOD, rel=1e-6)
    assert "spur_1 skew 0.0000 ps cycles 5" in (tmp_path / "spur_runs.txt").read_text()


def test_run_refuses_a_short_or_broken_record(tmp_path, monkeypatch):
    corner = SimpleNamespace(folder=tmp_path, vdd=1.2)
    times = uneven_times(4 * PERIOD)
    waves = [np.full_like(times, 0.6)] + [np.zeros_like(times)] * 4
    monkeypatch.setattr(spur.spice, "run", fake_run(times, waves))
    with pytest.raises(SimulationError):
        spur.simulate(corner, "spur_1", 0.6, 0.0, 5, "", 0.5e-12)
    waves[1] = np.where(times > 2 * PERIOD, np.nan, 0.0)
    with pytest.raises(SimulationError):
        spur.simulate(corner, "spur_1", 0.6, 0.0, 4, "", 0.5e-12)


# skew correction
def run(skew, charge):
    return spur.Run(skew, np.array([0.0, charge, charge, charge]), {}, 0.0, np.zeros(4))


def test_first_correction_is_charge_over_icp():
    assert spur.next_skew([run(0.0, 218e-18)], 61e-6) == pytest.approx(-218e-18 / 61e-6)
    assert spur.next_skew([run(0.0, -30e-18)], 60e-6) == pytest.approx(0.5e-12)
    assert spur.next_skew([run(0.0, 220e-18), run(-3.6e-12, 120e-18)], 61e-6) == pytest.approx(
        -3.6e-12 - 120e-18 / 61e-6)


def test_later_corrections_interpolate_across_the_balance():
    runs = [run(0.0, 220e-18), run(-3.6e-12, -40e-18)]
    assert spur.next_skew(runs, 61e-6) == pytest.approx(-3.6e-12 + 3.6e-12 * 40 / 260)
    runs.append(run(-3.05e-12, -20e-18))
    assert spur.next_skew(runs, 61e-6) == pytest.approx(-3.05e-12 + 3.05e-12 * 20 / 240)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_correction_uses_the_nearest_run_across_the_balance(order):
    across = [run(0.0, 220e-18), run(-2e-12, 80e-18)]
    runs = [across[order[0]], across[order[1]], run(-4e-12, -60e-18), run(-3e-12, -10e-18)]
    assert spur.next_skew(runs, 61e-6) == pytest.approx(-3e-12 + 1e-12 * 10 / 90)


# deck
def core_blocks():
    text = (ROOT / "spice" / "pll_core.spice").read_text().replace("\n+", " ")
    return {line.split()[0]: line.split() for line in text.splitlines() if line.lower().startswith("x")}


def deck_lines(deck):
    return {line.split()[0]: line.split() for line in deck.splitlines() if line.strip()}


@pytest.mark.parametrize("volts, tap", [(0.6, 8), (0.45, 1), (0.75, 14)])
def test_deck_wires_the_blocks_as_pll_core(volts, tap):
    deck = spur.body("spur_1", 1.2, volts, -3e-12, 4, ".ic v(xbias.nbias)=0.72", 0.5e-12)
    lines = deck_lines(deck)
    ties = {"vss": "0", "bias_en": "tie_high", "cp_en": "tie_high", "div_rst": "tie_low", "hold": "tie_low",
            **{f"preset{bit}": "tie_high" if tap >> bit & 1 else "tie_low" for bit in range(4)}}
    for name, words in core_blocks().items():
        if name.startswith("xring") or name.startswith("xdivider") or name.startswith("xref_rx"):
            continue
        nets = [ties.get(word, word) for word in words[1:]]
        if name == "xpump":
            assert nets[-2] == "vctrl"
            nets[-2] = "pump_out"
        if name == "xpreset":
            assert nets[-4] == "vctrl"
            nets[-4] = "preset_out"
        assert lines[name][1:] == nets, name
    assert lines["vpump"] == ["vpump", "pump_out", "vctrl", "0"]
    assert lines["vpreset"] == ["vpreset", "preset_out", "vctrl", "0"]
    assert lines["xtie_high"][-1] == "sg13g2_tiehi" and lines["xtie_low"][-1] == "sg13g2_tielo"
    assert re.search(r"(?m)^\.ic v\(xpfd\.rstb\)=0$", spur.opening(".subckt loop_filter vctrl vss\n"
                                                                  "XC2 vctrl vss cap_cmim w=1e-6 l=1e-6 m=1\n"
                                                                  ".ends\n", "", volts))


def source_delay(line):
    return float(re.search(r"pulse\(\S+ \S+ (\S+)", line)[1])


@pytest.mark.parametrize("skew", [-4e-12, 2.5e-12])
def test_deck_delays_fb_by_the_skew(skew):
    deck = spur.body("spur_2", 1.2, 0.6, skew, 4, "", 0.5e-12)
    ref = next(line for line in deck.splitlines() if line.startswith("vref "))
    fb = next(line for line in deck.splitlines() if line.startswith("vfb "))
    assert source_delay(fb) - source_delay(ref) == pytest.approx(skew, abs=1e-16)
    assert "ref_src ref 0 rppd" in deck and "fb_src fb 0 rppd" in deck
    step, stop = re.search(r"(?m)^\.tran (\S+) (\S+) 0 \S+$", deck).groups()
    assert float(step) == 10e-12 and float(stop) == pytest.approx(4 * PERIOD)


@pytest.mark.parametrize("volts, skew", [(1.4, 0.0), (math.nan, 0.0), (0.6, math.inf), (0.6, 2e-9)])
def test_deck_refuses_settings_out_of_lock(volts, skew):
    with pytest.raises(SimulationError):
        spur.body("spur_1", 1.2, volts, skew, 4, "", 0.5e-12)


@pytest.mark.parametrize("gate", [math.nan, 0.0, -0.5e-12, 5e-12])
def test_deck_refuses_a_gate_that_is_not_the_fine_pair(gate):
    with pytest.raises(SimulationError):
        spur.body("spur_1", 1.2, 0.6, 0.0, 4, "", gate)


def test_deck_puts_the_gate_on_vctrl():
    deck = spur.body("spur_1", 1.2, 0.6, 0.0, 4, "", 0.54e-12)
    assert "xring_gate vctrl 0 cparasitic C=5.4e-13" in deck


def test_continued_state_keeps_the_nodes_of_transistors_and_capacitors(tmp_path):
    (tmp_path / "spur_1.sp").write_text("""* deck
.subckt cell a b vss
xr1 a mid vss rppd w=1e-6 l=1e-6 m=1 b=0
xr2 mid inner vss rppd w=1e-6 l=1e-6 m=1 b=0
xr3 inner b vss rppd w=1e-6 l=1e-6 m=1 b=0
xr4 b far vss rhigh w=0.5e-6 l=10e-6 m=1 b=0
xr5 far vss vss rsil w=1e-6 l=10e-6 m=1 b=0
xm1 b mid vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xc1 b vss cap_cmim w=1e-6 l=1e-6 m=1
.ends

xbias supply node 0 cell
vsupply supply 0 1.2
.end
""")
    (tmp_path / "spur_1_state.ic").write_text("""* state
.ic v(supply) = 1.2
.ic v(node) = 0.5
.ic v(xbias.mid) = 0.8
.ic v(xbias.inner) = 0.7
.ic v(xbias.xr1.dt) = 0
.ic v(xbias.far) = 0.3
.ic v(xbias.xr4.dt) = 0
.ic v(xbias.xr5.dt) = 0
.ic v(xbias.xc1.1) = 0.5
.ic v(xbias.xm1.di) = 0.51
""")
    kept = re.findall(r"v\(([^)]+)\)", spur.continued(SimpleNamespace(folder=tmp_path), "spur_1"))
    assert kept == ["node", "xbias.mid", "xbias.xc1.1", "xbias.xm1.di"]


def test_continued_state_needs_the_state_file(tmp_path):
    (tmp_path / "spur_1.sp").write_text("* deck\nxbias a 0 cell\n")
    with pytest.raises(SimulationError):
        spur.continued(SimpleNamespace(folder=tmp_path), "spur_1")
