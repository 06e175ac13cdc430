import subprocess
import sys

import pytest

from helpers import ROOT


def bench(root, tmp_path, *scenarios, corner="tt_025C_0v50"):
    """The strike bench of DLRTP_DICE under root, at one corner, in the given scenarios only."""
    command = [sys.executable, "-m", "unflipped_rows.hardening.strike", "DLRTP_DICE", "--root", str(root),
               "--corner", corner, "--netlist", str(root / "cells" / "DLRTP_DICE" / "DLRTP_DICE.spice"),
               "--out", str(tmp_path / "run")]
    for scenario in scenarios:
        command += ["--scenario", scenario]
    ran = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    figures = dict(line.split(" = ") for line in ran.stdout.splitlines() if " = " in line)
    return int(figures["flips"]), ran.stdout


@pytest.mark.ngspice
def test_no_hit_on_an_enable_node_flips_the_latch_in_hold(tmp_path):
    flips, output = bench(ROOT, tmp_path, "hold1")
    assert flips == 0, output


@pytest.mark.ngspice
def test_no_hit_on_a_data_node_flips_the_latch_as_it_closes_at_fs(tmp_path):
    flips, output = bench(ROOT, tmp_path, "edge0_2ns", corner="fs_025C_0v50")
    assert flips == 0, output
