import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from unflipped_rows.characterise import cell as cell_model, run as characterise_run
from unflipped_rows.hardening import strike
from helpers import ROOT

SCHEMATIC = ROOT / "cells" / "DLRTP_DICE" / "DLRTP_DICE.spice"
EXTRACTED = ROOT / "build" / "extracted" / "DLRTP_DICE.spice"
SECTIONS = ("tt", "ss", "ff", "sf", "fs")


def run(root, folder, *options, corner="tt_025C_0v50", netlist=None):
    """The printed output of the strike bench of DLRTP_DICE under root, at one corner, on its schematic unless
    another netlist is given."""
    netlist = netlist or root / "cells" / "DLRTP_DICE" / "DLRTP_DICE.spice"
    command = [sys.executable, "-m", "unflipped_rows.hardening.strike", "DLRTP_DICE", "--root", str(root),
               "--corner", corner, "--netlist", str(netlist), "--out", str(folder / "run"), *options]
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


def union(outputs):
    """{value: set of frozensets} of the pairs that flip in any of the outputs."""
    found = {1: set(), 0: set()}
    for output in outputs:
        for value, pairs in flipped_pairs(output).items():
            found[value] |= pairs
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

OTHER_OUTPUT = """flipped pair: q0 X1 X3
flipped pair: q0 X2 X4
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


@pytest.mark.parametrize("order", [1, -1])
def test_union_of_sections(order):
    found = union([PAIR_OUTPUT, OTHER_OUTPUT][::order])
    assert found == {1: {frozenset(("X1", "X3"))}, 0: {frozenset(("X2", "X4")), frozenset(("X1", "X3"))}}


def test_union_with_a_garbled_section_fails():
    with pytest.raises(ValueError):
        union([PAIR_OUTPUT, OTHER_OUTPUT.replace("pair_flips = 2", "pair_flips = 1")])


def sections_in_parallel(netlist, tmp_path):
    """The pair bench's output at each section, one ngspice run per section, as many at once as there are cores."""
    def section(name):
        return run(ROOT, tmp_path / name, "--pairs", corner=f"{name}_025C_0v50", netlist=netlist)
    with ThreadPoolExecutor(max_workers=min(len(SECTIONS), characterise_run.workers())) as pool:
        return dict(zip(SECTIONS, pool.map(section, SECTIONS)))


# The extracted variant fails rather than skips when make check's extraction is missing, so that a run
# without it cannot pass quietly. On the schematic ngspice stops with "timestep too small" on X1p-X4n
# while Q = 0 at ff, so that variant is a listed miss in signoff/pending.
SCHEMATIC_MISS = pytest.mark.xfail(strict=True, reason="the schematic pair run at ff stops with timestep too small")


@pytest.mark.ngspice
@pytest.mark.parametrize("netlist", [pytest.param(SCHEMATIC, marks=SCHEMATIC_MISS), EXTRACTED],
                         ids=["schematic", "extracted"])
def test_pair_bench_flips_exactly_the_listed_pairs(tmp_path, netlist):
    assert netlist.exists(), f"{netlist} is missing; signoff extract signoff/library.toml writes it"
    listed = {value: {frozenset(pair) for pair in pairs}
              for value, pairs in cell_model.load("DLRTP_DICE").strike.pairs.items()}
    outputs = sections_in_parallel(netlist, tmp_path)
    shown = "\n".join(f"{section}:\n{output}" for section, output in outputs.items())
    for output in outputs.values():
        assert f"pair_charge_fc = {strike.PAIR_CHARGE * 1e15:g}" in output.splitlines(), shown
    assert union(outputs.values()) == listed, shown
