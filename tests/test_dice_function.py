import re
import subprocess

import pytest

from unflipped_rows.characterise import session
from helpers import ROOT

BENCH = ROOT / "benches" / "dice_function.sp"
SCHEMATIC = ROOT / "cells" / "DLRTP_DICE" / "DLRTP_DICE.spice"

# G2's reset pfet never turns on, so a reset leaves X2 floating at its old level.
RESET_IGNORED = [
    ("XRS2 X2 RESET_B VPWR", "XRS2 X2 VPWR VPWR"),
]


def figures(folder, cell):
    """{name: value} that the bench prints at tt, 0.5 V, on the given cell netlist."""
    title, body = BENCH.read_text().split("\n", 1)
    setup = [f".lib \"{session.model_library()}\" tt", ".temp 25", ".param vdd=0.5", f".include \"{cell}\""]
    (folder / ".spiceinit").write_text(session.SPICE_INIT)
    (folder / "deck.spice").write_text("\n".join([title, *setup, body]))
    ran = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout[-2000:]
    found = dict(re.findall(r"^(\w+) = (\S+)$", ran.stdout, re.MULTILINE))
    assert {"failures", "margin_mv"} <= set(found), ran.stdout[-2000:]
    return {name: float(value) for name, value in found.items()}


@pytest.mark.ngspice
def test_schematic_passes_at_tt(tmp_path):
    found = figures(tmp_path, SCHEMATIC)
    assert found["failures"] == 0
    assert found["margin_mv"] > 0


@pytest.mark.ngspice
def test_wrong_reset_level_in_one_group_fails(tmp_path):
    text = SCHEMATIC.read_text()
    for line, broken in RESET_IGNORED:
        assert text.count(line) == 1, line
        text = text.replace(line, broken)
    cell = tmp_path / "DLRTP_DICE.spice"
    cell.write_text(text)
    found = figures(tmp_path, cell)
    assert found["failures"] > 0
    assert found["margin_mv"] < 0
