import subprocess
import sys

import numpy
import pytest

from unflipped_rows.characterise import cell as cell_model
from unflipped_rows.hardening import setup_probe, strike
from helpers import ROOT, written_deck

SCHEMATIC = ROOT / "cells" / "DLRTP_DICE" / "DLRTP_DICE.spice"
SUPPLY = 0.5
CORNER = {"name": "fs_025C_0v50", "process": "fs", "vdd": SUPPLY}
SETUP = {1: 200e-9, 0: 150e-9}


@pytest.fixture(scope="module")
def dice():
    return cell_model.load("DLRTP_DICE")


# setup time from the Liberty

LIBERTY = """library (planted) {
  time_unit : "1ns" ;
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition ;
    variable_2 : constrained_pin_transition ;
    index_1 ("1.5, 12.2, 100") ;
    index_2 ("1.5, 12.2, 100") ;
  }
  cell (DLRTP_DICE) {
    pin (D) {
      direction : input ;
      timing () {
        related_pin : "GATE" ;
        timing_type : setup_falling ;
        rise_constraint (constraint_3x3) {
          values ("RISE_ROW", "110, 120, 200", "300, 310, 400") ;
        }
        fall_constraint (constraint_3x3) {
          values ("FALL_ROW", "110, 120, 200", "300, 310, 400") ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_type : hold_falling ;
        rise_constraint (constraint_3x3) {
          values ("-5, -5, -5", "-5, -5, -5", "-5, -5, -5") ;
        }
      }
    }
  }
}
"""


def planted(rise="100, 110, 190", fall="100, 110, 190"):
    return LIBERTY.replace("RISE_ROW", rise).replace("FALL_ROW", fall)


def test_setup_at_a_grid_point():
    found = setup_probe.setup_times(planted(), "DLRTP_DICE", "D", "GATE", slew=1.5e-9)
    assert found == {1: pytest.approx(100e-9), 0: pytest.approx(100e-9)}


def test_setup_between_grid_points():
    # by hand: 3 ns is 1.5/10.7 of the way from 1.5 to 12.2 ns on both axes
    share = 1.5 / 10.7
    top = 100 + 10 * share
    bottom = 110 + 10 * share
    expected = (top + (bottom - top) * share) * 1e-9
    found = setup_probe.setup_times(planted(), "DLRTP_DICE", "D", "GATE")
    assert found[1] == pytest.approx(expected) and setup_probe.BENCH_SLEW == pytest.approx(3e-9)


def test_setup_below_the_first_index_point():
    # by hand: the table's 4, 40, 400 ns index puts 3 ns 1/36 below its first point on both axes
    text = planted().replace('"1.5, 12.2, 100"', '"4, 40, 400"')
    share = -1 / 36
    top = 100 + 10 * share
    bottom = 110 + 10 * share
    expected = (top + (bottom - top) * share) * 1e-9
    assert setup_probe.setup_times(text, "DLRTP_DICE", "D", "GATE")[1] == pytest.approx(expected)


@pytest.mark.parametrize("slew, fails", [(0.0, True), (1e-12, False), (100e-9, False), (100.001e-9, True)])
def test_slew_limits(slew, fails):
    if fails:
        with pytest.raises(strike.StrikeError, match="outside the index"):
            setup_probe.setup_times(planted(), "DLRTP_DICE", "D", "GATE", slew=slew)
    else:
        assert setup_probe.setup_times(planted(), "DLRTP_DICE", "D", "GATE", slew=slew)[1] > 0


@pytest.mark.parametrize("rise, fall", [("100, 110, 190", "60, 70, 150"), ("60, 70, 150", "100, 110, 190")])
def test_rise_table_sets_a_rising_d_and_fall_table_a_falling_one(rise, fall):
    found = setup_probe.setup_times(planted(rise, fall), "DLRTP_DICE", "D", "GATE", slew=1.5e-9)
    assert found == {1: pytest.approx(float(rise.split(",")[0]) * 1e-9),
                     0: pytest.approx(float(fall.split(",")[0]) * 1e-9)}


@pytest.mark.parametrize("first, fails", [("0.99", True), ("1", False), ("10000", False), ("10001", True)])
def test_setup_time_limits(first, fails):
    text = planted(f"{first}, 110, 190")
    if fails:
        with pytest.raises(strike.StrikeError, match="a setup time of D = 1"):
            setup_probe.setup_times(text, "DLRTP_DICE", "D", "GATE", slew=1.5e-9)
    else:
        assert setup_probe.setup_times(text, "DLRTP_DICE", "D", "GATE", slew=1.5e-9)[1] == pytest.approx(
            float(first) * 1e-9)


@pytest.mark.parametrize("text, message", [
    ("", "cannot be read"),
    (planted().replace("cell (DLRTP_DICE) {", "cell (DLRTP_DICE {"), "cannot be read"),
    (planted().replace('"1ns"', '"1ps"'), "time_unit"),
    (planted().replace("setup_falling", "setup_rising"), "0 setup_falling groups"),
    (planted().replace("hold_falling", "setup_falling"), "2 setup_falling groups"),
    (planted().replace('related_pin : "GATE" ;\n        timing_type : setup', 'related_pin : "D" ;\n'
                       '        timing_type : setup'), "0 setup_falling groups"),
    (planted().replace("cell (DLRTP_DICE)", "cell (DLRTP_1)"), "cannot be read"),
    (planted().replace("pin (D)", "pin (E)"), "cannot be read"),
    (planted().replace("100, 110, 190", "100, 1l0, 190", 1), "cannot be read"),
    (planted().replace("100, 110, 190", "100, 110", 1), "cannot be read"),
    (planted().replace('index_1 ("1.5, 12.2, 100")', 'index_1 ("1.5, 12.2")'), "does not match"),
    (planted().replace('index_1 ("1.5, 12.2, 100")', 'index_1 ("12.2, 1.5, 100")'), "not positive and rising"),
    (planted().replace('index_2 ("1.5, 12.2, 100")', 'index_2 ("0, 12.2, 100")'), "not positive and rising"),
    (planted().replace("variable_1 : related_pin_transition", "variable_1 : constrained_pin_transition"),
     "variable_1"),
])
def test_garbled_liberty_fails(text, message):
    with pytest.raises(strike.StrikeError, match=message):
        setup_probe.setup_times(text, "DLRTP_DICE", "D", "GATE")


# timings

def test_timings_add_the_setup_time_of_each_value():
    found = setup_probe.timings([25e-9], [2e-9], SETUP)
    assert [(timing.value, timing.lead) for timing in found] == [(1, 25e-9), (1, 200e-9), (0, 25e-9), (0, 150e-9)]
    assert found[1].name == "setup1_lead200ns_hit2ns"


def test_timing_given_twice():
    with pytest.raises(strike.StrikeError, match="given twice"):
        setup_probe.timings([25e-9, 25.0000001e-9], [2e-9], SETUP)


# verdict

def timing(value, lead, offset=2e-9):
    return setup_probe.Timing(f"setup{value}_lead{setup_probe.label(lead)}_hit{setup_probe.label(offset)}", value,
                              lead, offset)


def outcome(at, result, node="X2", margin=0.045):
    return setup_probe.Outcome(at, node, "p", at.value, result, margin)


INSIDE = timing(1, 100e-9)
MET = timing(1, 200e-9)


def test_tip_inside_and_hold_at_setup_pass():
    plan = [INSIDE, MET]
    found = setup_probe.verdict(plan, {INSIDE.name: 1, MET.name: 1}, [outcome(INSIDE, "tipped"), outcome(MET, "held")],
                                SETUP)
    assert found == []


@pytest.mark.parametrize("lead, faulted", [(200e-9 - 1e-12, False), (200e-9, True), (200e-9 + 1e-12, True)])
def test_tip_either_side_of_the_setup_time(lead, faulted):
    near = timing(1, lead)
    plan = [INSIDE, near, MET]
    stored = {item.name: 1 for item in plan}
    results = [outcome(INSIDE, "tipped"), outcome(near, "tipped"), outcome(MET, "held")]
    found = setup_probe.verdict(plan, stored, results, SETUP)
    assert bool(found) == faulted
    if faulted:
        assert found == [f"{near.name}: a hit on X2p leaves the latch tipped, yet D meets setup"]


def test_setup_time_is_per_value():
    # 170 ns meets the 150 ns setup of a falling D but not the 200 ns of a rising one
    rising, falling = timing(1, 170e-9), timing(0, 170e-9)
    plan = [rising, falling]
    results = [outcome(rising, "tipped"), outcome(falling, "tipped")]
    found = setup_probe.verdict(plan, {rising.name: 1, falling.name: 0}, results, SETUP)
    assert found == [f"{falling.name}: a hit on X2p leaves the latch tipped, yet D meets setup"]


def test_reference_that_misses_the_write_with_d_meeting_setup():
    plan = [INSIDE, MET]
    found = setup_probe.verdict(plan, {INSIDE.name: 1, MET.name: 0}, [outcome(INSIDE, "tipped"), outcome(MET, "held")],
                                SETUP)
    assert found == [f"{MET.name}: D meets setup, yet without a strike the latch stores 0"]


@pytest.mark.parametrize("result", ["tipped", "unresolved"])
def test_hit_meeting_setup_must_hold(result):
    plan = [INSIDE, MET]
    found = setup_probe.verdict(plan, {INSIDE.name: 1, MET.name: 1}, [outcome(INSIDE, "tipped"), outcome(MET, result)],
                                SETUP)
    assert found == [f"{MET.name}: a hit on X2p leaves the latch {result}, yet D meets setup"]


def test_run_without_a_strike_meeting_setup_that_does_not_resolve():
    plan = [INSIDE, MET]
    found = setup_probe.verdict(plan, {INSIDE.name: 1, MET.name: None}, [outcome(INSIDE, "tipped")], SETUP)
    assert found == [f"{MET.name}: D meets setup, yet without a strike the latch does not resolve",
                     "every hit with D meeting setup was skipped"]


def test_unresolved_inside_is_no_tip():
    plan = [INSIDE, MET]
    found = setup_probe.verdict(plan, {INSIDE.name: 1, MET.name: 1},
                                [outcome(INSIDE, "unresolved"), outcome(MET, "held")], SETUP)
    assert found == ["no hit inside the setup window tips the latch, so the probe shows nothing"]


def test_no_tip_inside_the_setup_window():
    plan = [INSIDE, MET]
    found = setup_probe.verdict(plan, {INSIDE.name: 1, MET.name: 1}, [outcome(INSIDE, "held"), outcome(MET, "held")],
                                SETUP)
    assert found == ["no hit inside the setup window tips the latch, so the probe shows nothing"]


def test_every_hit_meeting_setup_skipped():
    plan = [INSIDE, MET]
    found = setup_probe.verdict(plan, {INSIDE.name: 1, MET.name: 1}, [outcome(INSIDE, "tipped")], SETUP)
    assert found == ["every hit with D meeting setup was skipped"]


def test_no_timing_inside_the_setup_window():
    found = setup_probe.verdict([MET], {MET.name: 1}, [outcome(MET, "held")], SETUP)
    assert found == ["no timing lies inside the setup window"]


# report

@pytest.mark.parametrize("order", [1, -1])
def test_report_takes_the_latest_tip_and_least_margin(order):
    early, late, other = timing(1, 50e-9), timing(1, 100e-9), timing(1, 250e-9)
    plan = [early, late, MET, other]
    stored = {item.name: 1 for item in plan}
    results = [outcome(early, "tipped", "DD2"), outcome(late, "tipped", "X2"), outcome(MET, "held", margin=0.046),
               outcome(other, "held", margin=0.044)][::order]
    lines = setup_probe.report(plan, stored, set(), results, SETUP)
    assert "latest_tip = q1 D 100 ns, hit 2 ns, X2p" in lines
    assert "met_least_margin_mv = 44" in lines
    assert "inside_tips = 2" in lines and "met_tips = 0" in lines


# analysis of a session's files

def write_run(path, dice, value, until=None):
    """A waveform file that ends holding value, at mid-rail from 1 us until the given time when one is given."""
    levels = strike.levels_for(dice, value)
    time = numpy.linspace(0, 20e-6, 2001)
    columns = [time]
    for node in dice.strike.nodes:
        wave = numpy.full(len(time), SUPPLY * levels.get(node, 0))
        if until is not None and node in levels:
            wave[(time >= 1e-6) & (time < until)] = SUPPLY / 2
        columns.append(wave)
    numpy.savetxt(path, numpy.column_stack(columns))


LOG = """reference write1 write 2.5e-07 close 3e-09
reference write0 write 8.6e-08 close 3.4e-09
skip setup1_lead100ns_hit2ns_X2_n
"""


def session(tmp_path, dice, stored, struck):
    """Cases X2 n (skipped) and p of one timing, with a run without a strike storing stored and the p hit ending at
    struck."""
    cases = [strike.Case(f"{INSIDE.name}_X2_{kind}", INSIDE.name, 1, "X2", kind, 1e-6) for kind in ("n", "p")]
    write_run(tmp_path / f"ref_{INSIDE.name}.txt", dice, stored)
    if struck is not None:
        write_run(tmp_path / f"{INSIDE.name}_X2_p.txt", dice, struck)
    return cases


@pytest.mark.parametrize("stored, struck, result", [(1, 1, "held"), (1, 0, "tipped"), (0, 0, "held"),
                                                    (0, 1, "tipped")])
def test_hits_are_judged_against_the_run_without_a_strike(dice, tmp_path, stored, struck, result):
    cases = session(tmp_path, dice, stored, struck)
    found, skipped, outcomes = setup_probe.analyse(dice, CORNER, tmp_path, [INSIDE], cases, LOG)
    assert found == {INSIDE.name: stored} and skipped == {f"{INSIDE.name}_X2_n"}
    assert [(item.node, item.kind, item.stored, item.outcome) for item in outcomes] == [("X2", "p", stored, result)]


def test_run_without_a_strike_that_does_not_resolve(dice, tmp_path):
    cases = session(tmp_path, dice, 1, 1)
    write_run(tmp_path / f"ref_{INSIDE.name}.txt", dice, 1, until=30e-6)
    found, _, outcomes = setup_probe.analyse(dice, CORNER, tmp_path, [INSIDE], cases, LOG)
    assert found == {INSIDE.name: None} and outcomes == []


@pytest.mark.parametrize("stored, struck", [(1, 1), (1, 0)])
@pytest.mark.parametrize("until, result", [(1e-6 + 4e-6 - 20e-9, None), (1e-6 + 4e-6 + 20e-9, "unresolved"),
                                           (30e-6, "unresolved")])
def test_hit_resolving_after_a_quarter_of_the_window(dice, tmp_path, stored, struck, until, result):
    # a quarter of the probe's 16 us window at fs, counted from the strike at 1 us
    cases = session(tmp_path, dice, stored, None)
    write_run(tmp_path / f"{INSIDE.name}_X2_p.txt", dice, struck, until=until)
    outcomes = setup_probe.analyse(dice, CORNER, tmp_path, [INSIDE], cases, LOG)[2]
    assert [item.outcome for item in outcomes] == [result or ("held" if stored == struck else "tipped")]


@pytest.mark.parametrize("log, message", [
    (LOG.replace("skip setup1_lead100ns_hit2ns_X2_n\n", ""), "cannot read the waveforms"),
    (LOG.replace("reference write0 write 8.6e-08 close 3.4e-09\n", ""), "no write and closing times"),
    (LOG + "error: setup1_lead100ns_hit2ns: D turns before the cell settles\n", "ngspice reported"),
])
def test_garbled_session_fails(dice, tmp_path, log, message):
    cases = session(tmp_path, dice, 1, 1)
    with pytest.raises(strike.StrikeError, match=message):
        setup_probe.analyse(dice, CORNER, tmp_path, [INSIDE], cases, log)


# deck

def probe_main(monkeypatch, tmp_path, *options):
    """The deck lines that main hands to ngspice, which is never started."""
    return written_deck(monkeypatch, strike, setup_probe.main, ["DLRTP_DICE", "--corner", "fs_025C_0v50", "--netlist",
                                                                str(SCHEMATIC), "--out", str(tmp_path), *options]).splitlines()


def test_deck_places_d_and_gate_from_the_closing_delay(monkeypatch, tmp_path):
    lines = probe_main(monkeypatch, tmp_path, "--setup", "200", "--lead", "25", "--offset", "2", "--node", "X2")
    hit = strike.START + 4 * strike.WINDOW["fs"] / 4 + 200e-9
    assert f"let fall = {hit + 2e-9 - strike.EDGE / 2:.9g} - $close1" in lines
    assert "let turn = fall - 2.5e-08" in lines and "let turn = fall - 2e-07" in lines
    pulses = [line for line in lines if line.startswith("alter @i_x2[pwl] = [ 0 0 ") and not line.endswith(" 1 0 ]")]
    assert len(pulses) == 8 and all(line.split()[6] == f"{hit:.12g}" for line in pulses)
    assert sum(line.startswith("wrdata ref_setup") for line in lines) == 4


@pytest.mark.parametrize("option, value, runs", [
    ("--lead", "0.99", False), ("--lead", "1", True), ("--lead", "10000", True), ("--lead", "10001", False),
    ("--offset", "0.99", False), ("--offset", "1", True), ("--offset", "100", True), ("--offset", "100.1", False),
    ("--setup", "0.99", False), ("--setup", "10000", True), ("--setup", "10001", False),
])
def test_limits(monkeypatch, tmp_path, option, value, runs):
    options = ["--node", "X2", option, value] + ([] if option == "--setup" else ["--setup", "200"])
    if runs:
        probe_main(monkeypatch, tmp_path, *options)
    else:
        with pytest.raises(strike.StrikeError, match="outside"):
            setup_probe.main(["DLRTP_DICE", "--corner", "fs_025C_0v50", "--netlist", str(SCHEMATIC), "--out",
                              str(tmp_path), *options])


@pytest.mark.parametrize("options, message", [
    (["--liberty", "missing.lib"], "give --setup until the Liberty is written"),
    (["--setup", "200", "--node", "X9"], r"\['X9'\] are not internal nodes"),
])
def test_bad_options_fail(tmp_path, options, message):
    with pytest.raises(strike.StrikeError, match=message):
        setup_probe.main(["DLRTP_DICE", "--corner", "fs_025C_0v50", "--netlist", str(SCHEMATIC), "--out",
                          str(tmp_path), *options])


def test_garbled_lead(tmp_path):
    with pytest.raises(SystemExit):
        setup_probe.main(["DLRTP_DICE", "--corner", "fs_025C_0v50", "--netlist", str(SCHEMATIC), "--out",
                          str(tmp_path), "--setup", "200", "--lead", "soon"])


# On the schematic at fs a 1 written 50 ns before GATE falls is tipped back by a hit on X2's p drain 20 ns before
# the close, and the same hit holds with D 200 ns before.
@pytest.mark.ngspice
def test_schematic_at_fs(tmp_path):
    command = [sys.executable, "-m", "unflipped_rows.hardening.setup_probe", "DLRTP_DICE", "--corner", "fs_025C_0v50",
               "--netlist", str(SCHEMATIC), "--out", str(tmp_path), "--setup", "200", "--lead", "50", "--offset",
               "20", "--node", "X2"]
    ran = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    lines = ran.stdout.splitlines()
    tipped = "stores 1, 2 run, 0 skipped, tipped by X2p"
    assert any(line.startswith("setup1_lead50ns_hit20ns:") and line.endswith(tipped) for line in lines), ran.stdout
    assert "met_tips = 0" in lines and "verdict: pass" in lines, ran.stdout
