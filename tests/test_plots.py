import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rovphase.plots import lock_plot, noise_plot, tuning_plot


def test_tuning_plot_is_small(tmp_path):
    rows = [(code, tune, 1.6e9 + 0.13e9 * code + 0.6e9 * (tune - 0.4)) for code in range(16) for tune in (0.4, 0.8)]
    record = tmp_path / "tuning.txt"
    np.savetxt(record, rows, header="code vctrl_v frequency_hz", comments="")
    tuning_plot(record, tmp_path / "tuning.png")
    assert 0 < (tmp_path / "tuning.png").stat().st_size < 100_000


def test_lock_plot_takes_vctrl(tmp_path):
    times = np.arange(40) / 156.25e6
    record = tmp_path / "lock.txt"
    np.savetxt(record, np.column_stack([times, 5e-10 * np.exp(-times / 2e-7), 4e-10 * np.exp(-times / 2e-7),
                                        0.64 + 0 * times]), header="time_s phase_error_s model_s vctrl_v", comments="")
    lock_plot(record, tmp_path / "lock.png")
    assert 0 < (tmp_path / "lock.png").stat().st_size < 100_000


def test_noise_plot_names_its_columns(tmp_path):
    frequency = np.logspace(4, 8, 50)
    record = tmp_path / "noise.txt"
    np.savetxt(record, np.column_stack([frequency, 1e-28 / frequency, 1e-30 / frequency, 1e-29 / frequency]),
               header="frequency_hz total pump free_running_ring (model from block runs)", comments="")
    noise_plot(record, tmp_path / "noise.png")
    assert 0 < (tmp_path / "noise.png").stat().st_size < 100_000
    record.write_text("frequency_hz total\n1e4 1e-30 2e-30\n1e5 1e-30 2e-30\n")
    with pytest.raises(ValueError):
        noise_plot(record, tmp_path / "bad.png")


def test_plots_refuse_a_garbled_record(tmp_path):
    record = tmp_path / "bad.txt"
    record.write_text("code vctrl_v frequency_hz\n3 0.4\n")
    with pytest.raises(ValueError):
        tuning_plot(record, tmp_path / "bad.png")
    with pytest.raises(ValueError):
        lock_plot(record, tmp_path / "bad.png")



def test_missing_record_is_reported_without_a_traceback(tmp_path):
    run = subprocess.run([sys.executable, "-m", "rovphase.plots", "lock", str(tmp_path / "none.txt"),
                          str(tmp_path / "lock.png")], capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert run.returncode != 0
    assert "wrote no usable record" in run.stderr
    assert "Traceback" not in run.stderr
    assert not (tmp_path / "lock.png").exists()
