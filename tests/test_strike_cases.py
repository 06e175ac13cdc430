import re
import subprocess
import sys

import pytest

from unflipped_rows.characterise import cell as cell_model
from helpers import ROOT


def run(root, tmp_path, *options, corner="tt_025C_0v50"):
    """The printed output of the strike bench of DLRTP_DICE under root, at one corner on its schematic."""
    command = [sys.executable, "-m", "unflipped_rows.hardening.strike", "DLRTP_DICE", "--root", str(root),
               "--corner", corner, "--netlist", str(root / "cells" / "DLRTP_DICE" / "DLRTP_DICE.spice"),
               "--out", str(tmp_path / "run"), *options]
    ran = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    return ran.stdout


def bench(root, tmp_path, *scenarios, corner="tt_025C_0v50"):
    """The strike bench at one corner in the given scenarios only."""
    output = run(root, tmp_path, *[option for scenario in scenarios for option in ("--scenario", scenario)],
                 corner=corner)
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    return int(figures["flips"]), output


def flipped_pairs(output):
    """{value: set of frozensets} of the pair mode's flipped pair lines, which must agree with its flip count."""
    found = {1: set(), 0: set()}
    lines = [line for line in output.splitlines() if line.startswith("flipped pair:")]
    for line in lines:
        match = re.fullmatch(r"flipped pair: q([01]) (X\d) (X\d)", line)
        if not match or match[2] == match[3]:
            raise ValueError(f"not a flipped pair line: {line!r}")
        found[int(match[1])].add(frozenset(match.group(2, 3)))
    counts = re.findall(r"(?m)^pair_flips = (\d+)$", output)
    if len(counts) != 1 or int(counts[0]) != len(lines) or len(lines) != sum(map(len, found.values())):
        raise ValueError(f"pair_flips {counts} does not count the {len(lines)} distinct flipped pair lines")
    return found


@pytest.mark.ngspice
def test_no_hit_on_an_enable_node_flips_the_latch_in_hold(tmp_path):
    flips, output = bench(ROOT, tmp_path, "hold1")
    assert flips == 0, output


@pytest.mark.ngspice
def test_no_hit_on_a_data_node_flips_the_latch_as_it_closes_at_fs(tmp_path):
    flips, output = bench(ROOT, tmp_path, "edge0_2ns", corner="fs_025C_0v50")
    assert flips == 0, output


# pairs

PAIR_OUTPUT = """pair q1 X1 X3: flipped, margin 49.95 mV
flipped pair: q1 X1 X3
flipped pair: q0 X4 X2
pair_cases = 12
pair_flips = 2
"""


def test_flipped_pair_lines_are_read():
    assert flipped_pairs(PAIR_OUTPUT) == {1: {frozenset(("X1", "X3"))}, 0: {frozenset(("X2", "X4"))}}


@pytest.mark.parametrize("text", [
    PAIR_OUTPUT.replace("pair_flips = 2", "pair_flips = 3"),
    PAIR_OUTPUT.replace("pair_flips = 2", "pair_flips = 1"),
    PAIR_OUTPUT.replace("pair_flips = 2\n", ""),
    PAIR_OUTPUT.replace("q0 X4 X2", "q2 X4 X2"),
    PAIR_OUTPUT.replace("q0 X4 X2", "q0 X4"),
    PAIR_OUTPUT.replace("q0 X4 X2", "q0 X4 X4"),
    PAIR_OUTPUT.replace("q0 X4 X2", "q1 X3 X1"),
])
def test_garbled_pair_output_fails(text):
    with pytest.raises(ValueError):
        flipped_pairs(text)


@pytest.mark.ngspice
def test_pair_bench_flips_exactly_the_listed_pairs(tmp_path):
    listed = {value: {frozenset(pair) for pair in pairs}
              for value, pairs in cell_model.load("DLRTP_DICE").strike.pairs.items()}
    output = run(ROOT, tmp_path, "--pairs")
    assert flipped_pairs(output) == listed, output
