import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import deck  # noqa: E402
from rovphase import spice  # noqa: E402


def test_deck_body_turns_the_title_into_a_comment_and_finds_the_levels(tmp_path):
    path = tmp_path / "standby.sp"
    path.write_text("standby: ring levels\n.include ../spice/ring.spice\nvvcc vcc 0 2.5\n")
    body = deck.deck_body(path).splitlines()
    assert body[0] == "* standby: ring levels"
    assert body[1] == f".include {spice.ROOT}/spice/ring.spice"
    assert body[2] == "vvcc vcc 0 2.5"


@pytest.mark.parametrize("text", ["", ".include ../spice/ring.spice\n", "* comment first\n"])
def test_deck_body_refuses_a_deck_without_a_title(tmp_path, text):
    path = tmp_path / "bad.sp"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        deck.deck_body(path)
