import copy
import re

import pytest

from unflipped_rows.characterise import cell as cell_model, latch, session
from unflipped_rows.views import liberty, verilog
from unflipped_rows.views.lef import ViewError
from unflipped_rows.views.liberty_reader import parse
from helpers import CASES, ROOT

CORNER = {"name": "tt_025C_0v50", "process": "tt", "vdd": 0.5, "temp": 25.0}
INDEX = {"slew": [1e-9, 2e-9, 4e-9, 8e-9, 16e-9], "load": [0.5e-15, 1.5e-15, 4e-15, 10e-15, 25e-15]}


@pytest.fixture(scope="module")
def model():
    return cell_model.load("DLRTP_DICE")


@pytest.fixture(scope="module")
def plan(model):
    return latch.build_plan(model, CORNER, INDEX)


def log_text(plan, drop=None, value="1e-08"):
    lines = ["probe 1e-07 1.2e-07 3e-08 1.5e-07"]
    for number, run in enumerate(plan.runs):
        if run["kind"] == "leakage":
            lines.append(f"leakage {number} 5e-11 {0.5 * run['state']['Q']}")
        else:
            lines.append(f"run {number} event 2e-08 other 2e-08 unit 1.5e-07")
    for number in range(len(plan.searches)):
        lines.append(f"search {number} 1 0 {value} 9e-09")
    return "\n".join(line for line in lines if line != drop)


# plan

def test_plan_covers_every_table_and_constraint(plan):
    kinds = [run["kind"] for run in plan.runs]
    assert kinds.count("data") == kinds.count("enable") == kinds.count("clear") == 2 * 25
    assert kinds.count("leakage") == 10
    searched = [(search["kind"], search["edge"]) for search in plan.searches]
    for kind, edge in (("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0), ("recovery", 1), ("removal", 1)):
        assert searched.count((kind, edge)) == 9
    assert searched.count(("enable_width", 1)) == searched.count(("enable_width", 0)) == 3
    assert searched.count(("clear_width", 0)) == 3


def test_leakage_states_hold_what_the_latch_can(model, plan):
    found = latch.states(model, plan)
    assert len(found) == 10
    for state in found:
        if not state["RESET_B"]:
            assert state["Q"] == 0
        elif state["GATE"]:
            assert state["Q"] == state["D"]


def test_deck_bisects_a_fixed_number_of_times(model, plan):
    text = plan.deck("netlist.spice")
    assert text.count(f"repeat {latch.STEPS}") == len(plan.searches)
    assert "set unit = " in text and "num_threads" not in text


def test_point_plan_holds_the_probe_alone(model):
    plan = latch.point_plan(model, CORNER, INDEX, INDEX["load"][1])
    assert not plan.runs and not plan.searches
    plan.search("setup", 1, INDEX["slew"][0], INDEX["slew"][0])
    text = plan.deck("netlist.spice")
    assert text.count("echo \"probe ") == 1 and text.count(f"repeat {latch.STEPS}") == 1
    assert "alter cload_q = 1.5e-15" in text


def test_table_point_plan_runs_every_edge_once(model):
    plan = latch.table_point_plan(model, CORNER, 8e-9, 4e-15, probe_phase=50e-6, leakage_settle=0.2)
    kinds = [run["kind"] for run in plan.runs]
    assert kinds.count("data") == kinds.count("enable") == kinds.count("clear") == 2
    assert kinds.count("leakage") == 10
    assert {(run["slew"], run["load"]) for run in plan.runs if run["kind"] != "leakage"} == {(8e-9, 4e-15)}
    assert len(plan.searches) == 9 and plan.constraint_slews == [8e-9]
    text = plan.deck("netlist.spice")
    assert "let t0 = 5e-05" in text and "+ 0.2\n" in text


@pytest.mark.parametrize("edge, before, target", [(1, "0", "0.5"), (0, "0.5", "0")])
def test_gate_pulse_search_stores_the_value_d_moves_to(model, edge, before, target):
    plan = latch.point_plan(model, CORNER, INDEX, INDEX["load"][1])
    plan.search("enable_width", edge, INDEX["slew"][0], INDEX["slew"][0])
    text = plan.deck("netlist.spice")
    data = [line for line in text.splitlines() if line.startswith("alter @vd[pwl]")][1:]
    assert len(data) == 3 and all(line.startswith(f"alter @vd[pwl] = [ 0 {before} ") for line in data)
    assert all(line.endswith(f" {target} ]") for line in data)
    assert text.count(f"abs(search0_q0 - {target}) <") == 3


def test_leakage_runs_at_the_operating_points_gmin(plan):
    text = plan.deck("netlist.spice")
    option = text.index(f"option gmin={session.LEAKAGE_GMIN:g}")
    assert text.rindex("repeat") < option < text.index("meas tran leak")


def test_clear_that_is_not_one_active_low_pin(model):
    broken = copy.deepcopy(model)
    broken.latch = dict(model.latch, clear="RESET_B")
    with pytest.raises(latch.LatchError, match="not one active-low pin"):
        latch.Plan(broken, CORNER, INDEX, INDEX["slew"][:3], INDEX["load"][1])


# log

def test_log_parses(plan):
    found = latch.parse_log(log_text(plan), plan)
    assert found["probe"]["unit"] == pytest.approx(1.5e-7)
    assert len(found["searches"]) == len(plan.searches)


def test_log_with_a_missing_search_fails(plan):
    with pytest.raises(latch.LatchError, match=r"searches \[3\] printed nothing"):
        latch.parse_log(log_text(plan, drop="search 3 1 0 1e-08 9e-09"), plan)


def test_log_with_a_nan_fails(plan):
    with pytest.raises(latch.LatchError, match="not finite"):
        latch.parse_log(log_text(plan, value="nan"), plan)


def test_log_without_a_probe_fails(plan):
    with pytest.raises(latch.LatchError, match="no time unit"):
        latch.parse_log(log_text(plan, drop="probe 1e-07 1.2e-07 3e-08 1.5e-07"), plan)


def test_log_with_a_garbled_line_fails(plan):
    with pytest.raises(latch.LatchError, match="unparsed line"):
        latch.parse_log(log_text(plan) + "\nsearch 2 1 0", plan)


# bisection ends

def test_search_whose_ends_both_pass_fails():
    with pytest.raises(latch.LatchError, match="never crosses, both ends pass"):
        latch.constraint_value({}, {"passes": 1, "fails": 1, "value": 1e-9}, "setup")


def test_search_whose_ends_both_fail_fails():
    with pytest.raises(latch.LatchError, match="never crosses, both ends fail"):
        latch.constraint_value({}, {"passes": 0, "fails": 0, "value": 1e-9}, "setup")


def test_search_whose_ends_are_swapped_fails():
    with pytest.raises(latch.LatchError, match="neither end behaves"):
        latch.constraint_value({}, {"passes": 0, "fails": 1, "value": 1e-9}, "setup")


@pytest.mark.parametrize("value, moved", [(2e-9, 2.2e-9), (-2e-9, -1.8e-9)])
def test_search_that_crosses_gives_its_passing_end_moved_to_the_safe_side(value, moved):
    result = {"passes": 1, "fails": 0, "value": value, "failing": value - 1e-10}
    assert latch.constraint_value({}, result, "setup") == pytest.approx(moved)


# tables

@pytest.mark.parametrize("first, second", [(3e-9, 7e-9), (7e-9, 3e-9)])
def test_two_data_slews_keep_their_own_values(first, second):
    slews = [1e-9, 5e-9]
    searches = [{"kind": "setup", "edge": 1, "clock_slew": 1e-9, "data_slew": data} for data in slews]
    searches += [{"kind": "setup", "edge": 1, "clock_slew": 5e-9, "data_slew": data} for data in slews]
    values = {0: first, 1: second, 2: first + 1e-9, 3: second + 1e-9}
    grid, _ = latch.constraint_tables(searches, values, slews)
    assert grid("setup", 1) == [[first, second], [first + 1e-9, second + 1e-9]]


def test_table_point_searched_twice_fails():
    slews = [1e-9]
    searches = [{"kind": "hold", "edge": 0, "clock_slew": 1e-9, "data_slew": 1e-9}] * 2
    grid, _ = latch.constraint_tables(searches, {0: 1e-9, 1: 2e-9}, slews)
    with pytest.raises(latch.LatchError, match="searched 2 times"):
        grid("hold", 0)


@pytest.mark.parametrize("first, second, wanted", [([2e-9, 5e-9], [3e-9, 4e-9], [3e-9, 5e-9]),
                                                   ([3e-9, 4e-9], [2e-9, 5e-9], [3e-9, 5e-9])])
def test_gate_width_keeps_the_longer_at_each_slew(first, second, wanted):
    assert latch.longer(first, second) == wanted


def test_gate_width_lines_of_unequal_length_fail():
    with pytest.raises(latch.LatchError, match="width lines of 2 and 3 points"):
        latch.longer([1e-9, 2e-9], [1e-9, 2e-9, 3e-9])


# views

def latch_result(model):
    table = [[1e-9] * 5 for _ in range(5)]
    arcs = []
    for related, kind, sense, edges in (("D", "combinational", "positive_unate", ("rise", "fall")),
                                        ("GATE", "rising_edge", "non_unate", ("rise", "fall")),
                                        ("RESET_B", "clear", "positive_unate", ("rise", "fall"))):
        tables = {}
        for edge in edges:
            tables |= {f"cell_{edge}": table, f"{edge}_transition": table, f"{edge}_power": table}
        arcs.append({"pin": "Q", "related": related, "sense": sense, "type": kind, "tables": tables})
    grid = [[2e-9, 3e-9, 4e-9]] * 3
    constraints = [
        {"pin": "D", "related": "GATE", "type": "setup_falling", "tables": {"rise_constraint": grid, "fall_constraint": grid}},
        {"pin": "D", "related": "GATE", "type": "hold_falling", "tables": {"rise_constraint": grid, "fall_constraint": grid}},
        {"pin": "RESET_B", "related": "GATE", "type": "recovery_falling", "tables": {"rise_constraint": grid}},
        {"pin": "RESET_B", "related": "GATE", "type": "removal_falling", "tables": {"rise_constraint": grid}},
        {"pin": "GATE", "related": "GATE", "type": "min_pulse_width", "tables": {"rise_constraint": [5e-9] * 3}},
        {"pin": "RESET_B", "related": "RESET_B", "type": "min_pulse_width", "tables": {"fall_constraint": [6e-9] * 3}},
    ]
    return {"cell": model.name, "corner": CORNER, "sequential": True,
            "index": dict(INDEX, constraint=[1e-9, 4e-9, 16e-9]), "arcs": arcs, "constraints": constraints,
            "capacitance": {pin: {"rise": 1e-15, "fall": 1e-15} for pin in model.inputs},
            "leakage": [{"when": "D & GATE & RESET_B & Q", "watts": 5e-11}]}


def test_latch_liberty_holds_its_groups(model):
    text = liberty.library_text(CORNER["name"], [model], {model.name: latch_result(model)}, {model.name: 202.69})
    library = parse(text)
    cell = library.one("cell", "DLRTP_DICE")
    group = cell.one("latch")
    assert group.attributes["enable"] == "GATE" and group.attributes["clear"] == "!RESET_B"
    kinds = {(pin.name, timing.attributes["timing_type"]) for pin in cell.all("pin") for timing in pin.all("timing")}
    assert {("D", "setup_falling"), ("D", "hold_falling"), ("RESET_B", "recovery_falling"),
            ("RESET_B", "removal_falling"), ("GATE", "min_pulse_width"), ("RESET_B", "min_pulse_width"),
            ("Q", "combinational"), ("Q", "rising_edge"), ("Q", "clear")} <= kinds


def test_latch_result_missing_its_constraints_fails(model):
    result = latch_result(model)
    del result["constraints"]
    with pytest.raises(ViewError, match="lacks 'constraints'"):
        liberty.library_text(CORNER["name"], [model], {model.name: result}, {model.name: 202.69})


def test_latch_result_with_an_unknown_constraint_fails(model):
    result = latch_result(model)
    result["constraints"][0]["type"] = "skew_falling"
    with pytest.raises(ViewError, match="not one the writer knows"):
        liberty.library_text(CORNER["name"], [model], {model.name: result}, {model.name: 202.69})


def test_clear_arc_without_its_fall_table_fails(model):
    result = latch_result(model)
    del result["arcs"][2]["tables"]["cell_fall"]
    with pytest.raises(ViewError, match="lacks"):
        liberty.library_text(CORNER["name"], [model], {model.name: result}, {model.name: 202.69})


def test_latch_timing_view_has_paths_and_checks(model):
    text = liberty.library_text(CORNER["name"], [model], {model.name: latch_result(model)}, {model.name: 202.69})
    functional = (ROOT / "cells" / "DLRTP_DICE" / "DLRTP_DICE.v").read_text()
    view = verilog.timing_view(functional, "DLRTP_DICE", parse(text), "DLRTP_DICE.v")
    for line in ("(D => Q) = (1.000, 1.000);", "(posedge GATE => (Q +: D))", "(RESET_B => Q) = (1.000, 1.000);",
                 "$setuphold(negedge GATE, D, 3.000, 3.000);", "$recrem(posedge RESET_B, negedge GATE, 3.000, 3.000);",
                 "$width(posedge GATE, 5.000);", "$width(negedge RESET_B, 6.000);"):
        assert line in view, line


def test_latch_description_missing_its_clear_fails(tmp_path):
    folder = tmp_path / "cells" / "DLRTP_DICE"
    folder.mkdir(parents=True)
    for name in ("DLRTP_DICE.spice",):
        (folder / name).write_text((ROOT / "cells" / "DLRTP_DICE" / name).read_text())
    text = (ROOT / "cells" / "DLRTP_DICE" / "cell.toml").read_text().replace('clear = "!RESET_B"\n', "")
    (folder / "cell.toml").write_text(text)
    with pytest.raises(cell_model.CellError, match=r"\[latch\] must give exactly"):
        cell_model.load("DLRTP_DICE", tmp_path)
