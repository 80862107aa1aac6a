import numpy as np
import pytest
from scipy.integrate import quad

from rovphase import band_step, relock
from rovphase.measure import MeasurementError
from rovphase.spice import SimulationError

CORE = """
.subckt ring_core vcc vss vb_main vb_interp s1p s1n
XR1 vcc s1p vss rppd w=12e-6 l=11.76e-6 m=1 b=0
XQM1 s1n s1p em1 vss npn13G2 Nx=1
XQM2 s1n s1p em1 vss npn13G2 Nx=1
XQN1 s1p s1n em1 vss npn13G2 Nx=1
XQI1 s1n s1p ei1 vss npn13G2 Nx=1
XQTM1 em1 vb_main rm1 vss npn13G2 Nx=4
XRTM1 rm1 rt1 vss rppd w=16e-6 l=6.5e-6 m=1 b=0
XQTI1 ei1 vb_interp ri1 vss npn13G2 Nx=4
XRTI1 ri1 rt1 vss rppd w=16e-6 l=6.5e-6 m=1 b=0
XRT1 rt1 vss vss rppd w=16e-6 l=4.35e-6 m=1 b=0
Cw1 vb_main s1p 2e-15
Cw2 vb_interp em1 3e-15
.ends
"""


def test_tails_keep_the_tails_their_resistors_and_the_conducting_side():
    text = band_step.tails(CORE)
    lines = text.splitlines()
    assert lines[0] == ".subckt ring_tails cmain cinterp vss vb_main vb_interp"
    assert any(line.startswith("xqtm1 em1 vb_main rm1") for line in lines)
    assert any(line.startswith("xrt1 rt1 vss") for line in lines)
    # the main pair's larger side, two instances, as diodes from cmain
    assert sum(line.startswith("xpair_em1_") for line in lines) == 2
    assert all(" cmain cmain em1 " in line for line in lines if line.startswith("xpair_em1_"))
    assert any(line.startswith("xpair_ei1_0 cinterp cinterp ei1") for line in lines)
    # a capacitance to a dropped node goes to vss, one to a kept node stays
    assert "cw1 vb_main vss 2e-15" in lines and "cw2 vb_interp em1 3e-15" in lines
    assert "xr1" not in text


def test_tails_refuse_a_core_without_tail_lines():
    with pytest.raises(SimulationError):
        band_step.tails(CORE.replace("vb_interp", "vb_other"))
    with pytest.raises(SimulationError):
        band_step.tails("* nothing here\n")


def values(main, interp):
    found = {f"settled_main_{code}": main[code] for code in range(16)}
    found.update({f"settled_interp_{code}": interp[code] for code in range(16)})
    return found


def test_settled_shares():
    interp = np.linspace(1e-3, 8e-3, 16)
    shares = band_step.settled_shares(values(np.full(16, 10e-3), interp))
    assert shares[0] == pytest.approx(1 / 11)
    assert shares[15] == pytest.approx(8 / 18)
    with pytest.raises(MeasurementError):
        band_step.settled_shares(values(np.full(16, 10e-3), interp[::-1]))
    broken = values(np.full(16, 10e-3), interp)
    del broken["settled_interp_7"]
    with pytest.raises(MeasurementError):
        band_step.settled_shares(broken)


def test_effective_code_and_frequency():
    shares = np.linspace(0.1, 0.55, 16)
    assert band_step.effective_code(shares, shares[5]) == pytest.approx(5)
    assert band_step.effective_code(shares, (shares[5] + shares[6]) / 2) == pytest.approx(5.5)
    assert band_step.effective_code(shares, shares[15] + 0.03) == pytest.approx(16)
    assert band_step.effective_code(shares, shares[0] - 0.015) == pytest.approx(-0.5)
    frequencies = 1e9 * 1.1 ** np.arange(16)
    assert band_step.frequency_at(frequencies, 3) == pytest.approx(1e9 * 1.1 ** 3)
    assert band_step.frequency_at(frequencies, 3.5) == pytest.approx(1e9 * 1.1 ** 3.5)
    assert band_step.frequency_at(frequencies, 16) == pytest.approx(1e9 * 1.1 ** 16)


def test_response_errors():
    time = np.linspace(0, 2e-6, 2001)
    # a step from 8 to 12 with 100 ns to go
    codes = {"8_12": 12 - 4 * np.exp(-time / 100e-9)}
    response = band_step.Response(time, codes)
    frequencies = 2e9 * 1.05 ** np.arange(16)
    code = 12 - 4 * np.exp(-5)
    assert response.error_pct(frequencies, "8_12", 12, 0.5e-6) == pytest.approx(100 * (1.05 ** (code - 12) - 1))
    assert response.error_pct(frequencies, "8_12", 12, 0.5e-6) < 0
    # a window from 0.5 to 2 us: the mean error over it times 128
    area, _ = quad(lambda moment: 1.05 ** (-4 * np.exp(-moment / 100e-9)) - 1, 0.5e-6, 2e-6)
    assert response.count_error(frequencies, "8_12", 12, 0.5e-6, 2e-6) == pytest.approx(128 * area / 1.5e-6, rel=1e-2)
    with pytest.raises(MeasurementError):
        response.count_error(frequencies, "8_12", 12, 3e-6, 4e-6)


def test_deck_steps_and_counts():
    sequence = relock.Sequence()
    runs = band_step.step_runs(sequence, steps=((8, 12),), lock_codes=(0,))
    assert set(runs) == {"step_8_12", "lock_0"}
    assert "alterparam from3=1" in runs["step_8_12"] and "alterparam to2=1" in runs["step_8_12"]
    assert "alterparam rise=1" in runs["lock_0"] and "wrdata band_lock_0.txt" in runs["lock_0"]
    assert band_step.window_end(sequence) == pytest.approx((39 + 128) * 12.8e-9)
    deck = band_step.powerup_deck(sequence)
    start = band_step.DELAY + 156 * 12.8e-9
    assert f"vring_en ring_en 0 pwl(0 0 {start:g}" in deck
