import os
import subprocess
from pathlib import Path

import numpy as np

from rovphase import measure

ROOT = Path(__file__).resolve().parent.parent


def test_behavioural_loop_pulls_in(tmp_path):
    """The first 100 ns of the behavioural closure: the error must shrink toward zero without changing sign early."""
    deck = (ROOT / "benches/closure_behavioural.sp").read_text()
    deck = deck.replace("tstop = 1.2u", "tstop = 100n").replace("../", f"{ROOT}/")
    (tmp_path / "closure.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "closure.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=environment)
    assert done.returncode == 0, done.stdout[-2000:]
    data = np.loadtxt(tmp_path / "closure_behavioural.txt")
    reference = measure.rising_edges(data[:, 0], data[:, 1], 0.6)
    feedback = measure.rising_edges(data[:, 0], data[:, 3], 0.6)
    _, errors = measure.phase_errors(reference, feedback)
    assert -400e-12 < errors[0] < -250e-12
    assert np.all(np.diff(errors[:8]) > 0)
    assert abs(errors[8]) < 0.3 * abs(errors[0])
