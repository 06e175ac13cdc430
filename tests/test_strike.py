import math
import re
import subprocess

import numpy
import pytest

from unflipped_rows.characterise import cell as cell_model, session
from unflipped_rows.hardening import strike
from helpers import ROOT, written_deck

SCHEMATIC = ROOT / "cells" / "DLRTP_DICE" / "DLRTP_DICE.spice"
SUPPLY = 0.5
HOLD1 = {"X1": 1, "X2": 0, "X3": 1, "X4": 0}


@pytest.fixture(scope="module")
def dice():
    return cell_model.load("DLRTP_DICE")


# pulse

def test_pulse_carries_its_charge():
    # by hand: the double exponential integrates to Q, whatever its time constants
    assert strike.pulse_charge(strike.pulse()) == pytest.approx(50e-15, rel=0.01, abs=0)
    assert strike.pulse_charge(strike.pulse(charge=10e-15)) == pytest.approx(10e-15, rel=0.01, abs=0)


def test_pulse_peak_by_hand():
    # i(t) peaks at t = rise fall / (fall - rise) ln(fall / rise), 12.79 ps for 5 ps and 50 ps
    points = strike.pulse()
    peak_time = 5e-12 * 50e-12 / 45e-12 * math.log(10)
    peak = 50e-15 / 45e-12 * (math.exp(-peak_time / 50e-12) - math.exp(-peak_time / 5e-12))
    assert max(value for _, value in points) == pytest.approx(peak, rel=0.01)
    assert points[0] == (0, 0) and points[-1][1] == 0


RC_DECK = """* charge into a capacitor
.include "{header}"
c1 n 0 1p
r1 n 0 1e12
{source}
.option {options}
.control
tran {step:g} 1u 0 {step:g}
meas tran held find v(n) at=0.5u
.endc
.end
"""


def delivered(tmp_path, source, step):
    (tmp_path / ".spiceinit").write_text(session.SPICE_INIT)
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    (tmp_path / "deck.spice").write_text(RC_DECK.format(header=header, source=source, step=step,
                                                       options=strike.OPTIONS))
    ran = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout[-2000:]
    held = [line for line in ran.stdout.splitlines() if line.startswith("held")]
    assert held, ran.stdout[-2000:]
    return float(held[0].split("=")[1]) * 1e-12


@pytest.mark.ngspice
def test_production_pulse_delivers_its_charge(tmp_path):
    shape = [(100e-9 + t, value) for t, value in strike.pulse()]
    source = f"i1 0 n pwl(0 0 {strike.pwl_text(shape)})"
    assert delivered(tmp_path, source, 1e-6 / strike.STEPS) == pytest.approx(50e-15, rel=0.01, abs=0)


@pytest.mark.ngspice
def test_exp_source_at_a_1_ns_step_misses_the_pulse(tmp_path):
    peak = 50e-15 / (50e-12 - 5e-12)
    source = f"i1 0 n exp(0 {peak:.6g} 100n 5p 100n 50p)"
    assert delivered(tmp_path, source, 1e-9) < 0.5 * 50e-15


# settle rule

def levels(x1, x2, x3, x4):
    return {"X1": x1, "X2": x2, "X3": x3, "X4": x4}


def test_held():
    outcome, margin = strike.judge(levels(0.49, 0.01, 0.5, 0.0), HOLD1, SUPPLY)
    assert outcome == "held" and margin == pytest.approx(0.04)


def test_flipped():
    outcome, margin = strike.judge(levels(0.0, 0.5, 0.02, 0.47), HOLD1, SUPPLY)
    assert outcome == "flipped" and margin == pytest.approx(0.02)


def test_unsettled():
    with pytest.raises(strike.StrikeError, match="unsettled"):
        strike.judge(levels(0.3, 0.2, 0.5, 0.0), HOLD1, SUPPLY)


@pytest.mark.parametrize("x1, outcome", [(0.449, None), (0.451, "held")])
def test_either_side_of_the_ten_percent_band(x1, outcome):
    if outcome is None:
        with pytest.raises(strike.StrikeError, match="unsettled"):
            strike.judge(levels(x1, 0.0, 0.5, 0.0), HOLD1, SUPPLY)
    else:
        assert strike.judge(levels(x1, 0.0, 0.5, 0.0), HOLD1, SUPPLY)[0] == outcome


@pytest.mark.parametrize("late", ["X1", "X2"])
def test_recovery_is_the_last_node_back(late):
    time = numpy.linspace(0, 100e-9, 101)
    waves = {"X1": numpy.full(101, 0.5), "X2": numpy.zeros(101), "X3": numpy.full(101, 0.5), "X4": numpy.zeros(101)}
    early = "X2" if late == "X1" else "X1"
    waves[late][(time >= 10e-9) & (time < 60e-9)] = 0.25
    waves[early][(time >= 10e-9) & (time < 30e-9)] = 0.25
    assert strike.recovery(time, waves, HOLD1, SUPPLY, 10e-9) == pytest.approx(49e-9)


def test_recovery_ignores_a_disturbance_before_the_strike():
    time = numpy.linspace(0, 100e-9, 101)
    waves = {"X1": numpy.full(101, 0.5), "X2": numpy.zeros(101), "X3": numpy.full(101, 0.5), "X4": numpy.zeros(101)}
    waves["X3"][time < 5e-9] = 0.0
    assert strike.recovery(time, waves, HOLD1, SUPPLY, 10e-9) == 0.0


# node list

def test_every_internal_node_is_struck_with_each_diffusion_kind(dice):
    nodes = strike.strike_nodes(dice, SCHEMATIC)
    assert ("X1", "n") in nodes and ("X1", "p") in nodes
    assert ("SP2", "p") in nodes and ("SP2", "n") not in nodes
    assert {node for node, _ in nodes} == set(dice.strike.nodes)


def lower_case_nets(path):
    """A copy of the schematic with its device lines in lower case, as Magic writes an extraction."""
    lines = [line.lower() if line.startswith("X") else line for line in SCHEMATIC.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_extracted_nets_in_lower_case_are_the_listed_nodes(dice, tmp_path):
    path = lower_case_nets(tmp_path / "DLRTP_DICE.spice")
    assert "x1" in cell_model.schematic_nets(path, "DLRTP_DICE")
    assert strike.strike_nodes(dice, path) == strike.strike_nodes(dice, SCHEMATIC)


def test_lower_case_net_missing_from_the_node_list(dice, tmp_path):
    path = lower_case_nets(tmp_path / "DLRTP_DICE.spice")
    path.write_text(path.read_text().replace("xqp q x2 vpwr", "xqp q x2 qs").replace(
        ".ends DLRTP_DICE", "xqs qs x2 vpwr vpwr sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8\n.ends DLRTP_DICE"))
    with pytest.raises(strike.StrikeError, match=r"internal nets \['qs'\]"):
        strike.strike_nodes(dice, path)


def test_node_missing_from_the_schematic(dice, tmp_path):
    path = tmp_path / "DLRTP_DICE.spice"
    path.write_text(SCHEMATIC.read_text().replace(" SP2 ", " SQ2 "))
    with pytest.raises(strike.StrikeError, match=r"strike nodes \['SP2'\] are not nets"):
        strike.strike_nodes(dice, path)


def test_internal_net_missing_from_the_node_list(dice, tmp_path):
    path = tmp_path / "DLRTP_DICE.spice"
    text = SCHEMATIC.read_text().replace("XQP Q X2 VPWR", "XQP Q X2 QS")
    path.write_text(text.replace(".ends DLRTP_DICE", "XQS QS X2 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8\n"
                                                     ".ends DLRTP_DICE"))
    with pytest.raises(strike.StrikeError, match=r"internal nets \['QS'\]"):
        strike.strike_nodes(dice, path)


# log and waveforms

GOOD_LOG = """reference write1 write 3.8e-08 close 2.7e-08
reference write0 write 2.3e-08 close 2.8e-08
skip hold1_X1_p
"""


def cases_of(dice):
    return [strike.Case(f"hold1_X1_{kind}", "hold1", 1, "X1", kind, 1e-6) for kind in ("p", "n")]


def test_log_is_read(dice):
    skipped, timing = strike.read_log(GOOD_LOG, cases_of(dice))
    assert skipped == {"hold1_X1_p"} and timing[1] == (3.8e-08, 2.7e-08)


@pytest.mark.parametrize("text, message", [
    (GOOD_LOG.replace("reference write0 write 2.3e-08 close 2.8e-08\n", ""), "no write and closing times of value 0"),
    (GOOD_LOG.replace("2.3e-08", "2.3e-0x"), "not numbers"),
    (GOOD_LOG.replace("2.3e-08", "-2.3e-08"), "out of range"),
    (GOOD_LOG + "skip hold9_X7_n\n", "unknown case hold9_X7_n"),
    (GOOD_LOG + "Error: measure  settle_x1  (WHEN) : out of interval\n", "ngspice reported"),
    (GOOD_LOG + "doAnalyses: TRAN:  Timestep too small\n", "ngspice reported"),
])
def test_garbled_log_fails(dice, text, message):
    with pytest.raises(strike.StrikeError, match=message):
        strike.read_log(text, cases_of(dice))


@pytest.mark.parametrize("text, message", [
    ("", "holds no samples"),
    ("0 0.5 0 0.5 0\n", "1 rows"),
    ("0 0.5 0\n1e-9 0.5\n", "cannot read"),
    ("0 0.5 0\n1e-9 0.5 0\n", "3 columns"),
    ("0 0.5 0 0.5 0\n1e-9 nan 0 0.5 0\n", "not finite"),
])
def test_garbled_waveforms_fail(tmp_path, text, message):
    path = tmp_path / "case.txt"
    path.write_text(text)
    with pytest.raises(strike.StrikeError, match=message):
        strike.read_waves(path, ["X1", "X2", "X3", "X4"])


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(strike.StrikeError, match="cannot read"):
        strike.read_waves(tmp_path / "hold1_X1_n.txt", ["X1"])


# analysis of a session's files

CORNER = {"name": "tt_025C_0v50", "process": "tt", "vdd": SUPPLY}


def write_run(path, dice, value, disturbed=None, until=0.0):
    """A waveform file holding value, with one storage node off its rail until the given time."""
    nodes = list(dice.strike.nodes)
    levels = strike.levels_for(dice, value)
    time = numpy.linspace(0, 3e-6, 301)
    columns = [time]
    for node in nodes:
        wave = numpy.full(len(time), SUPPLY * levels.get(node, 0))
        if node == disturbed:
            wave[(time >= 1e-6) & (time < until)] = SUPPLY / 2
        columns.append(wave)
    numpy.savetxt(path, numpy.column_stack(columns))


def session_files(tmp_path, dice, stored=None):
    for scenario in strike.scenarios():
        write_run(tmp_path / f"ref_{scenario.name}.txt", dice, scenario.value if stored is None else stored)
    return [strike.Case("hold1_X1_n", "hold1", 1, "X1", "n", 1e-6)]


def test_analysis_of_a_held_case(dice, tmp_path):
    cases = session_files(tmp_path, dice)
    write_run(tmp_path / "hold1_X1_n.txt", dice, 1, "X1", 1.1e-6)
    results, skipped, _ = strike.analyse(dice, CORNER, tmp_path, cases, GOOD_LOG.replace("skip hold1_X1_p\n", ""))
    assert [result.outcome for result in results] == ["held"] and not skipped
    assert results[0].recovery == pytest.approx(0.09e-6, abs=0.011e-6)


def test_reference_that_does_not_store_its_value(dice, tmp_path):
    cases = session_files(tmp_path, dice, stored=0)
    write_run(tmp_path / "hold1_X1_n.txt", dice, 1)
    with pytest.raises(strike.StrikeError, match="hold1: without a strike the cell does not store 1"):
        strike.analyse(dice, CORNER, tmp_path, cases, GOOD_LOG.replace("skip hold1_X1_p\n", ""))


QUARTER = strike.WINDOW_SHARE * strike.WINDOW["tt"]


@pytest.mark.parametrize("until, fails", [(1e-6 + QUARTER - 20e-9, False), (1e-6 + QUARTER + 20e-9, True)])
def test_recovery_against_a_quarter_of_the_window(dice, tmp_path, until, fails):
    cases = session_files(tmp_path, dice)
    write_run(tmp_path / "hold1_X1_n.txt", dice, 1, "X1", until)
    log = GOOD_LOG.replace("skip hold1_X1_p\n", "")
    if fails:
        with pytest.raises(strike.StrikeError, match=f"over a quarter of the {strike.WINDOW['tt'] * 1e9:g} ns window"):
            strike.analyse(dice, CORNER, tmp_path, cases, log)
    else:
        assert strike.analyse(dice, CORNER, tmp_path, cases, log)[0][0].outcome == "held"


def test_windows_hold_the_extracted_recoveries(dice):
    # extracted DLRTP_DICE: a 0 written in 1314 ns at sf, the slowest case back in these times
    recovery = {"tt": 120e-9, "ss": 642e-9, "ff": 53.2e-9, "sf": 1655e-9, "fs": 498e-9}
    for section, slowest in recovery.items():
        assert strike.WINDOW_SHARE * strike.WINDOW[section] > slowest, section
    corner = {"name": "sf_025C_0v50", "process": "sf", "vdd": SUPPLY}
    start, _, strike_time = strike.Deck(dice, corner, "header.spice", SCHEMATIC).times()
    assert strike_time - strike.EDGE / 2 - 2 * 1314e-9 > start


def test_case_with_neither_waveforms_nor_a_skip_line(dice, tmp_path):
    cases = session_files(tmp_path, dice)
    with pytest.raises(strike.StrikeError, match="cannot read"):
        strike.analyse(dice, CORNER, tmp_path, cases, GOOD_LOG.replace("skip hold1_X1_p\n", ""))


def test_flipped_case_is_counted(dice, tmp_path):
    cases = session_files(tmp_path, dice)
    write_run(tmp_path / "hold1_X1_n.txt", dice, 0)
    results, _, _ = strike.analyse(dice, CORNER, tmp_path, cases, GOOD_LOG.replace("skip hold1_X1_p\n", ""))
    assert [result.outcome for result in results] == ["flipped"]


def test_held_write_results(dice, tmp_path):
    write_run(tmp_path / "held1_X1.txt", dice, 0)
    write_run(tmp_path / "held1_X2.txt", dice, 1)
    found = strike.held_results(dice, CORNER, tmp_path, [("held1_X1", 1), ("held1_X2", 1)], "")
    assert [(name, outcome) for name, outcome, _ in found] == [("held1_X1", "flipped"), ("held1_X2", "held")]


def test_held_write_with_an_unsettled_run(dice, tmp_path):
    write_run(tmp_path / "held1_X1.txt", dice, 1, "X1", 5e-6)
    with pytest.raises(strike.StrikeError, match="held1_X1: unsettled"):
        strike.held_results(dice, CORNER, tmp_path, [("held1_X1", 1)], "")


def test_held_write_of_no_time(tmp_path):
    with pytest.raises(strike.StrikeError, match="a held write of 0.0 s"):
        strike.main(["DLRTP_DICE", "--corner", "fs_025C_0v50", "--netlist", str(SCHEMATIC), "--out", str(tmp_path),
                     "--held", "0"])


def test_unknown_scenario(tmp_path):
    with pytest.raises(strike.StrikeError, match=r"unknown scenarios \['hold2'\]"):
        strike.main(["DLRTP_DICE", "--corner", "tt_025C_0v50", "--netlist", str(SCHEMATIC), "--out", str(tmp_path),
                     "--scenario", "hold2"])


def test_outside_signoff_without_a_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(strike.StrikeError, match="give --corner and --netlist"):
        strike.main(["DLRTP_DICE", "--out", str(tmp_path)])


def test_garbled_signoff_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_025C_0v50")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "half a volt")
    with pytest.raises(strike.StrikeError, match="incomplete or garbled"):
        strike.main(["DLRTP_DICE"])


# pairs

@pytest.mark.parametrize("value, kinds", [(1, {"X1": "n", "X2": "p", "X3": "n", "X4": "p"}),
                                          (0, {"X1": "p", "X2": "n", "X3": "p", "X4": "n"})])
def test_pair_cases_strike_each_node_on_its_off_diffusion(dice, value, kinds):
    cases = strike.pair_cases(dice, value, 1e-6)
    assert [case.nodes for case in cases] == [("X1", "X2"), ("X1", "X3"), ("X1", "X4"), ("X2", "X3"), ("X2", "X4"),
                                              ("X3", "X4")]
    for case in cases:
        assert case.kinds == tuple(kinds[node] for node in case.nodes)
        assert case.scenario == f"hold{value}" and case.value == value and case.strike == 1e-6
    assert cases[1].name == f"pair{value}_X1_X3" and cases[1].label == f"q{value} X1 X3"


def pair_deck(dice, selected=None, charge=strike.PAIR_CHARGE):
    return strike.Deck(dice, CORNER, "header.spice", SCHEMATIC, selected, strike.PAIR_WINDOW).pair_control(charge)


def test_pair_deck_has_twelve_cases_in_hold(dice):
    lines, cases = pair_deck(dice)
    assert len(cases) == 12 and len({case.name for case in cases}) == 12
    assert [case.value for case in cases] == [1] * 6 + [0] * 6
    assert sum(line.startswith("wrdata ref_hold") for line in lines) == 2


def test_pair_deck_in_one_scenario(dice):
    _, cases = pair_deck(dice, ["hold0"])
    assert [case.value for case in cases] == [0] * 6


def pulses(lines, name):
    """{node: (sign, start time)} of the pulses switched on just before the named case's run."""
    end = lines.index(next(line for line in lines if line.startswith(f"wrdata {name}.txt"))) - 1
    found = {}
    for line in reversed(lines[:end]):
        match = re.fullmatch(r"alter @i_(\w+)\[pwl\] = \[ 0 0 (\S+) (\S+) \S+ (\S+) .*", line)
        if not match:
            break
        found[match[1]] = (1 if float(match[4]) > 0 else -1, float(match[2]))
    return found, lines[end + 3:end + 5]


@pytest.mark.parametrize("name, signs", [("pair1_X1_X4", {"x1": 1, "x4": -1}), ("pair1_X1_X3", {"x1": 1, "x3": 1}),
                                         ("pair0_X1_X4", {"x1": -1, "x4": 1}), ("pair0_X2_X4", {"x2": 1, "x4": 1})])
def test_pair_deck_strikes_both_nodes_at_once(dice, name, signs):
    lines, _ = pair_deck(dice)
    found, after = pulses(lines, name)
    strike_time = strike.START + strike.PAIR_WINDOW["tt"] / 4
    assert found == {node: (sign, pytest.approx(strike_time)) for node, sign in signs.items()}
    assert after == [f"alter @i_{node}[pwl] = [ 0 0 1 0 ]" for node in signs]


def delivered_charges(lines):
    """{node: coulombs} of every pulse that the lines switch on, each integrated from its PWL corners."""
    found = {}
    for line in lines:
        match = re.fullmatch(r"alter @i_(\w+)\[pwl\] = \[ 0 0 (.*) \]", line)
        if match and match[2] != "1 0":
            values = [float(word) for word in match[2].split()]
            points = [(0.0, 0.0)] + list(zip(values[::2], values[1::2]))
            found.setdefault(match[1], []).append(abs(strike.pulse_charge(points)))
    return found


@pytest.mark.parametrize("charge", [200e-15, strike.PAIR_CHARGE])
def test_pair_deck_strikes_with_its_charge(dice, charge):
    lines, cases = pair_deck(dice, charge=charge)
    found = delivered_charges(lines)
    assert sorted(found) == ["x1", "x2", "x3", "x4"]
    assert all(value == pytest.approx(charge, rel=0.01, abs=0) for values in found.values() for value in values)
    assert sum(map(len, found.values())) == 2 * len(cases) and {case.charge for case in cases} == {charge}


def test_single_nodes_are_still_struck_with_50_fc(dice):
    text, cases = strike.Deck(dice, CORNER, "header.spice", SCHEMATIC).text(strike.strike_nodes(dice, SCHEMATIC))
    found = delivered_charges(text.splitlines())
    assert sum(map(len, found.values())) == len(cases)
    assert all(value == pytest.approx(50e-15, rel=0.01, abs=0) for values in found.values() for value in values)


def pair_main(monkeypatch, tmp_path, *options):
    """The deck text that the pair mode of main hands to ngspice, which is never started."""
    return written_deck(monkeypatch, strike, strike.main, ["DLRTP_DICE", "--corner", "tt_025C_0v50", "--netlist",
                                                           str(SCHEMATIC), "--out", str(tmp_path), "--pairs", *options])


def test_pair_mode_uses_its_own_windows_and_charge(dice, monkeypatch, tmp_path):
    lines = pair_main(monkeypatch, tmp_path, "--charge", "250").splitlines()
    strike_time = strike.START + strike.PAIR_WINDOW["tt"] / 4
    found, _ = pulses(lines, "pair1_X1_X3")
    assert found == {"x1": (1, pytest.approx(strike_time)), "x3": (1, pytest.approx(strike_time))}
    charges = [value for values in delivered_charges(lines).values() for value in values]
    assert len(charges) == 24 and all(value == pytest.approx(250e-15, rel=0.01, abs=0) for value in charges)
    assert strike.Deck(dice, CORNER, "", "").tran(strike_time + strike.PAIR_WINDOW["tt"]) in lines


def test_pair_mode_charge_by_default(monkeypatch, tmp_path):
    lines = pair_main(monkeypatch, tmp_path).splitlines()
    found = [value for values in delivered_charges(lines).values() for value in values]
    assert len(found) == 24 and all(value == pytest.approx(strike.PAIR_CHARGE, rel=0.01, abs=0) for value in found)


@pytest.mark.parametrize("charge, runs", [("0.99", False), ("1", True), ("10000", True), ("10001", False),
                                          ("-500", False)])
def test_pair_charge_limits(monkeypatch, tmp_path, charge, runs):
    if runs:
        pair_main(monkeypatch, tmp_path, "--charge", charge)
    else:
        with pytest.raises(strike.StrikeError, match=f"a pair charge of {float(charge):g} fC, outside 1 to 10000 fC"):
            strike.main(["DLRTP_DICE", "--corner", "tt_025C_0v50", "--netlist", str(SCHEMATIC), "--out",
                         str(tmp_path), "--pairs", "--charge", charge])


def test_garbled_pair_charge(tmp_path):
    with pytest.raises(SystemExit):
        strike.main(["DLRTP_DICE", "--corner", "tt_025C_0v50", "--netlist", str(SCHEMATIC), "--out", str(tmp_path),
                     "--pairs", "--charge", "lots"])


def test_charge_without_pairs(tmp_path):
    with pytest.raises(strike.StrikeError, match="--charge sets the pair mode's charge"):
        strike.main(["DLRTP_DICE", "--corner", "tt_025C_0v50", "--netlist", str(SCHEMATIC), "--out", str(tmp_path),
                     "--charge", "100"])


def test_pair_windows_hold_the_slowest_recoveries():
    # schematic pair bench from 50 fC to 2 pC: the slowest held case at each section, close to its threshold
    recovery = {"tt": 326e-9, "ss": 1330e-9, "ff": 56e-9, "sf": 8540e-9, "fs": 207e-9}
    for section, slowest in recovery.items():
        assert strike.WINDOW_SHARE * strike.PAIR_WINDOW[section] > slowest, section


def pair_files(tmp_path, dice, flipped=(), stored=None):
    session_files(tmp_path, dice, stored)
    cases = strike.pair_cases(dice, 1, 1e-6)
    for case in cases:
        write_run(tmp_path / f"{case.name}.txt", dice, 0 if case.name in flipped else 1)
    return cases


def test_pair_results(dice, tmp_path):
    cases = pair_files(tmp_path, dice, flipped={"pair1_X1_X3", "pair1_X2_X4"})
    results = strike.pair_results(dice, CORNER, tmp_path, cases, "")
    assert [result.case.label for result in results if result.outcome == "flipped"] == ["q1 X1 X3", "q1 X2 X4"]
    assert len(results) == 6


PAIR_QUARTER = strike.WINDOW_SHARE * strike.PAIR_WINDOW["tt"]


@pytest.mark.parametrize("until, fails", [(1.01e-6 + PAIR_QUARTER - 20e-9, False),
                                          (1.01e-6 + PAIR_QUARTER + 20e-9, True)])
def test_pair_recovery_against_a_quarter_of_the_window(dice, tmp_path, until, fails):
    cases = pair_files(tmp_path, dice)
    write_run(tmp_path / "pair1_X1_X2.txt", dice, 1, "X2", until)
    if fails:
        with pytest.raises(strike.StrikeError, match="pair1_X1_X2: recovers .* ns after the strike, over a quarter"):
            strike.pair_results(dice, CORNER, tmp_path, cases, "")
    else:
        assert strike.pair_results(dice, CORNER, tmp_path, cases, "")[0].outcome == "held"


def test_unsettled_pair_fails(dice, tmp_path):
    cases = pair_files(tmp_path, dice)
    write_run(tmp_path / "pair1_X3_X4.txt", dice, 1, "X3", 5e-6)
    with pytest.raises(strike.StrikeError, match="pair1_X3_X4: unsettled"):
        strike.pair_results(dice, CORNER, tmp_path, cases, "")


def test_pair_without_waveforms_fails(dice, tmp_path):
    cases = pair_files(tmp_path, dice)
    (tmp_path / "pair1_X2_X3.txt").unlink()
    with pytest.raises(strike.StrikeError, match="pair1_X2_X3.txt: cannot read"):
        strike.pair_results(dice, CORNER, tmp_path, cases, "")


def test_pair_reference_that_does_not_store_its_value(dice, tmp_path):
    cases = pair_files(tmp_path, dice, stored=0)
    with pytest.raises(strike.StrikeError, match="hold1: without a strike the cell does not store 1"):
        strike.pair_results(dice, CORNER, tmp_path, cases, "")


def test_pair_log_with_an_error_fails(dice, tmp_path):
    cases = pair_files(tmp_path, dice)
    with pytest.raises(strike.StrikeError, match="ngspice reported"):
        strike.pair_results(dice, CORNER, tmp_path, cases, "doAnalyses: TRAN:  Timestep too small\n")


def pair_result(dice, index, outcome, margin, recovery=float("nan")):
    return strike.Result(strike.pair_cases(dice, 1, 1e-6)[index], outcome, margin, recovery)


@pytest.mark.parametrize("order", [1, -1])
def test_pair_report_takes_the_least_margin_and_longest_recovery(dice, order):
    results = [pair_result(dice, 0, "held", 0.045, 60e-9), pair_result(dice, 1, "flipped", 0.03),
               pair_result(dice, 5, "held", 0.049, 80e-9)][::order]
    lines = strike.pair_report(results)
    assert "flipped pair: q1 X1 X3" in lines and sum(line.startswith("flipped pair:") for line in lines) == 1
    assert "pair q1 X3 X4: held, margin 49 mV, recovery 80 ns" in lines
    assert lines[0] == "pair_charge_fc = 1000"
    assert lines[-4:] == ["pair_cases = 3", "pair_flips = 1", "pair_least_margin_mv = 30",
                          "pair_longest_recovery_ns = 80"]


def test_pair_report_of_no_case():
    with pytest.raises(strike.StrikeError, match="no pair case ran"):
        strike.pair_report([])


def test_pairs_with_a_held_write(tmp_path):
    with pytest.raises(strike.StrikeError, match="separate runs"):
        strike.main(["DLRTP_DICE", "--corner", "tt_025C_0v50", "--netlist", str(SCHEMATIC), "--out", str(tmp_path),
                     "--pairs", "--held", "1e-7"])


def test_pairs_in_an_edge_scenario(tmp_path):
    with pytest.raises(strike.StrikeError, match=r"hold only, not in \['edge1_2ns'\]"):
        strike.main(["DLRTP_DICE", "--corner", "tt_025C_0v50", "--netlist", str(SCHEMATIC), "--out", str(tmp_path),
                     "--pairs", "--scenario", "hold1", "--scenario", "edge1_2ns"])


def test_pairs_on_a_storage_node_without_its_off_diffusion(tmp_path, monkeypatch):
    nodes = strike.strike_nodes
    monkeypatch.setattr(strike, "strike_nodes", lambda model, netlist: [
        found for found in nodes(model, netlist) if found != ("X4", "p")])
    with pytest.raises(strike.StrikeError, match="storage node X4 has no p diffusion"):
        strike.main(["DLRTP_DICE", "--corner", "tt_025C_0v50", "--netlist", str(SCHEMATIC), "--out", str(tmp_path),
                     "--pairs"])
