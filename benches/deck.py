#!/usr/bin/env python3
"""A deck bench run on the corner's netlist with the ring's parallel instances folded: the deck's own figures."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rovphase import spice  # noqa: E402


def deck_body(path):
    """The deck without its title line, with its includes of the project's SPICE levels made absolute."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise spice.SimulationError(f"{path} has no title line")
    body = "\n".join([f"* {lines[0]}"] + lines[1:])
    return body.replace(".include ../spice/", f".include {spice.ROOT}/spice/")


def main(arguments=sys.argv[1:]):
    if len(arguments) != 1:
        sys.exit("deck.py: give one deck")
    try:
        corner = spice.Corner.from_environment()
        name = Path(arguments[0]).stem
        values, _, _ = spice.run(corner, name, deck_body(spice.ROOT / arguments[0]), levels=[])
    except spice.SimulationError as failure:
        sys.exit(f"deck.py: {failure}")
    for key, value in values.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
