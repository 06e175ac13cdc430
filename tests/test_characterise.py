import json

import jinja2
import numpy
import pytest

from unflipped_rows.characterise import cell as cell_model, function, measure, run, session
from unflipped_rows.views import lef, liberty, liberty_reader, verilog
from helpers import CASES, ROOT

SUPPLY = 0.5


# measurements

def ramp_wave(start, duration, rising, stop=100e-9, points=2001):
    time = numpy.linspace(0, stop, points)
    share = numpy.clip((time - start) / duration, 0, 1)
    return time, SUPPLY * (share if rising else 1 - share)


def test_ramp_slew_and_crossing_by_hand():
    time, wave = ramp_wave(10e-9, 10e-9, True)
    middle, slew = measure.edge(time, wave, SUPPLY, True, "ramp")
    assert middle == pytest.approx(15e-9, rel=1e-6)
    assert slew == pytest.approx(6e-9, rel=1e-6)
    assert measure.ramp_duration(6e-9) == pytest.approx(10e-9)


def test_falling_edge_has_positive_slew():
    time, wave = ramp_wave(10e-9, 10e-9, False)
    middle, slew = measure.edge(time, wave, SUPPLY, False, "ramp")
    assert middle == pytest.approx(15e-9, rel=1e-6) and slew == pytest.approx(6e-9, rel=1e-6)


def test_glitch_is_not_an_edge():
    time, wave = ramp_wave(10e-9, 10e-9, True)
    wave = wave.copy()
    wave[(time > 50e-9) & (time < 60e-9)] = 0
    with pytest.raises(measure.MeasureError, match="2 times"):
        measure.edge(time, wave, SUPPLY, True, "glitch")


def test_missing_edge_is_an_error():
    time = numpy.linspace(0, 1e-7, 101)
    with pytest.raises(measure.MeasureError, match="0 times"):
        measure.edge(time, numpy.zeros_like(time), SUPPLY, True, "flat")


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("short, settles", [(0.025, False), (0.019, True)])
def test_settled_within_two_percent_of_the_rail(rising, short, settles):
    time, wave = ramp_wave(10e-9, 10e-9, rising)
    end = SUPPLY * (1 - short) if rising else SUPPLY * short
    wave = numpy.append(wave, end)
    assert measure.settled(wave, SUPPLY, rising) is settles


def test_settled_of_an_empty_wave():
    with pytest.raises(measure.MeasureError, match="holds no samples"):
        measure.settled(numpy.array([]), SUPPLY, True)


def test_delivered_charge_removes_standing_current():
    time = numpy.linspace(0, 10e-9, 1001)
    current = numpy.full_like(time, -1e-12)
    current[(time >= 2e-9) & (time < 4e-9)] -= 1e-6
    assert measure.delivered_charge(time, current) == pytest.approx(2e-15, rel=0.01, abs=0)


# side states

def figures(delay):
    return {"delay": delay, "slew": delay / 2, "energy": 1e-16, "charge": 1e-15}


@pytest.mark.parametrize("order", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_slowest_side_state_is_kept(order):
    chosen = run.slowest([figures(delay) for delay in order])
    assert chosen["delay"] == 3e-9 and chosen["slew"] == 1.5e-9


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_probe_keeps_the_longest_delay_and_slew_of_different_edges(order):
    edges = [{"delay": 9e-9, "slew": 2e-9, "load": run.LOADS[-1]}, {"delay": 3e-9, "slew": 7e-9, "load": run.LOADS[-1]}]
    assert run.worst([edges[k] for k in order]) == (9e-9, 7e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_probe_keeps_the_shortest_slew_at_the_smallest_load(order):
    edges = [{"delay": 1e-9, "slew": 0.9e-9, "load": run.LOADS[0]}, {"delay": 1e-9, "slew": 0.6e-9, "load": run.LOADS[0]}]
    assert run.fastest([edges[k] for k in order]) == 0.6e-9


def test_probe_takes_each_figure_at_its_own_load():
    edges = [{"delay": 9e-9, "slew": 7e-9, "load": run.LOADS[-1]}, {"delay": 20e-9, "slew": 0.5e-9, "load": run.LOADS[0]}]
    assert run.worst(edges) == (9e-9, 7e-9)
    assert run.fastest(edges) == 0.5e-9


def test_probe_with_nothing_measured():
    with pytest.raises(run.CharacteriseError, match="no arc"):
        run.worst([])
    with pytest.raises(run.CharacteriseError, match="no arc"):
        run.fastest([{"delay": 9e-9, "slew": 7e-9, "load": run.LOADS[-1]}])


def test_majority_has_two_side_states_per_input():
    tree = function.parse("(A&B) | (B&C) | (C&A)")
    states = function.sensitising_states(tree, ["A", "B", "C"], "A")
    assert sorted(tuple(side.items()) for side, _ in states) == [(("B", 0), ("C", 1)), (("B", 1), ("C", 0))]
    assert {sense for _, sense in states} == {"positive_unate"}


def test_nand_sense_and_side_state():
    tree = function.parse("!(A & B)")
    assert function.sensitising_states(tree, ["A", "B"], "A") == [({"B": 1}, "negative_unate")]


@pytest.mark.parametrize("text", ["A &", "(A | B", "A $ B", ""])
def test_garbled_function(text):
    with pytest.raises(function.FunctionError):
        function.parse(text)


@pytest.mark.parametrize("text, symbol", [("A $ B", "$"), ("!(A # B", "#"), ("A & 2", "2")])
def test_function_with_an_unknown_symbol(text, symbol):
    with pytest.raises(function.FunctionError) as error:
        function.parse(text)
    assert str(error.value) == f"{text!r}: unknown symbol {symbol!r}"


def test_description_with_an_unknown_symbol(tmp_path):
    folder = tmp_path / "cells" / "INV_1"
    folder.mkdir(parents=True)
    (folder / "INV_1.spice").write_text((ROOT / "cells" / "INV_1" / "INV_1.spice").read_text())
    (folder / "cell.toml").write_text('[pins.A]\ndirection = "input"\n[pins.Y]\ndirection = "output"\nfunction = "!B $"\n')
    with pytest.raises(cell_model.CellError, match=r"output Y: '!B \$': unknown symbol '\$'$"):
        cell_model.load("INV_1", root=tmp_path)


# index

def result_with(top_slew):
    table = [[1e-9, 2e-9], [3e-9, top_slew]]
    return {"cell": "INV_1", "corner": {"name": "tt_025C_0v50"}, "index": {"slew": [1e-9, 100e-9], "load": [1e-15, 1e-14]},
            "arcs": [{"pin": "Y", "related": "A", "tables": {"rise_transition": table, "fall_transition": table}}]}


def test_slew_beyond_the_largest_index_fails():
    with pytest.raises(run.CharacteriseError, match="beyond the largest slew index"):
        run.check_index(result_with(100.5e-9))


def test_slew_at_the_largest_index_passes():
    run.check_index(result_with(100e-9))


def test_slew_index_spans_the_fastest_to_the_worst_slew():
    index = run.slew_index(5.44e-9, 134.9e-9)
    assert index == [5e-9, 12.6e-9, 31.6e-9, 79.5e-9, 200e-9]
    assert index[-1] >= run.SLEW_HEADROOM * 134.9e-9


@pytest.mark.parametrize("fastest, bottom", [(5e-9, 5e-9), (4.99e-9, 4e-9), (0.7569e-9, 0.6e-9)])
def test_least_slew_index_is_the_preferred_number_at_or_under_the_fastest_slew(fastest, bottom):
    assert run.slew_index(fastest, 40e-9)[0] == pytest.approx(bottom, rel=1e-9, abs=0)


@pytest.mark.parametrize("worst, top", [(40e-9, 50e-9), (40.01e-9, 60e-9)])
def test_largest_slew_index_is_the_preferred_number_over_the_worst_slew_with_headroom(worst, top):
    assert run.slew_index(2e-9, worst)[-1] == pytest.approx(top, rel=1e-9, abs=0)


@pytest.mark.parametrize("fastest, worst", [(6e-9, 5e-9), (0.0, 5e-9), (-1e-9, 5e-9)])
def test_slews_that_make_no_index(fastest, worst):
    with pytest.raises(run.CharacteriseError, match="do not make an index"):
        run.slew_index(fastest, worst)


# corners

def test_corners_of_a_configuration_and_its_include():
    path = CASES / "characterise" / "corners.toml"
    assert [corner["name"] for corner in run.corners(path)] == ["tt", "ss", "ff", "fs"]
    assert [corner["name"] for corner in run.corners(path, liberty=True)] == ["tt", "ss", "ff"]
    assert run.corners(path, liberty=False) == [{"name": "fs", "process": "fs", "vdd": 0.5, "temp": 25.0}]


def test_the_project_characterises_the_locked_corners():
    names = [corner["name"] for corner in run.corners(liberty=True)]
    assert {"tt_025C_0v50", "ss_025C_0v50"} <= set(names)


def test_corner_without_a_process(tmp_path):
    path = tmp_path / "library.toml"
    path.write_text('[[corner]]\nname = "ff"\nvdd = 0.5\ntemp = 25\nlib = ["ff.lib"]\n')
    with pytest.raises(run.CharacteriseError, match="corner ff has no process"):
        run.corners(path)


def test_configuration_whose_include_is_missing(tmp_path):
    path = tmp_path / "library.toml"
    path.write_text('include = "tests/cases/characterise/no_such_limits.toml"\n')
    with pytest.raises(run.CharacteriseError, match="no_such_limits.toml"):
        run.corners(path)


def test_garbled_configuration(tmp_path):
    path = tmp_path / "library.toml"
    path.write_text('[[corner]\nname = "tt"\n')
    with pytest.raises(run.CharacteriseError, match="library.toml"):
        run.corners(path)


def test_configuration_with_no_liberty(tmp_path):
    path = tmp_path / "library.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 0.5\ntemp = 25\n')
    with pytest.raises(run.CharacteriseError, match="no \\[\\[corner\\]\\] with a Liberty file"):
        run.corners(path, liberty=True)


# ngspice output

def test_leakage_read():
    text = (CASES / "characterise" / "leakage_good.log").read_text()
    assert session.parse_leakage(text, 2) == [1.37325e-13, 4.76304e-12]


@pytest.mark.parametrize("case, message", [("leakage_missing.log", "missing"), ("leakage_garbled.log", "unparsed"),
                                           ("leakage_nan.log", "nan")])
def test_bad_leakage_logs(case, message):
    text = (CASES / "characterise" / case).read_text()
    with pytest.raises(session.SessionError, match=message):
        session.parse_leakage(text, 2)


def test_leakage_that_is_not_a_number():
    text = (CASES / "characterise" / "leakage_good.log").read_text().replace("leakage 1 4.76304e-12", "leakage 1 4.76e-12A")
    with pytest.raises(session.SessionError, match="leakage 1 is not a number: '4.76e-12A'"):
        session.parse_leakage(text, 2)


def test_waves_missing_a_probe():
    with pytest.raises(session.SessionError, match="waves_two_columns.txt: 2 columns, not 3$"):
        session.parse_waves(CASES / "characterise" / "waves_two_columns.txt", ["v(a)", "v(y)"], 2e-9)


@pytest.mark.filterwarnings("ignore:loadtxt. input contained no data")
def test_waves_without_samples():
    with pytest.raises(session.SessionError, match="waves_empty.txt: holds no waveform samples"):
        session.parse_waves(CASES / "characterise" / "waves_empty.txt", ["v(a)", "v(y)"], 2e-9)


def test_waves_short_of_the_stop_time(tmp_path):
    path = tmp_path / "run0.txt"
    numpy.savetxt(path, [[0, 0, 0.5], [1e-9, 0.1, 0.5]])
    with pytest.raises(session.SessionError, match="short of"):
        session.parse_waves(path, ["v(a)", "v(y)"], 2e-9)


def test_waves_with_a_nan(tmp_path):
    path = tmp_path / "run0.txt"
    path.write_text("0 0 0.5\n1e-9 nan 0.5\n2e-9 0.5 0\n")
    with pytest.raises(session.SessionError, match="not finite"):
        session.parse_waves(path, ["v(a)", "v(y)"], 2e-9)


def test_waves_with_a_garbled_line(tmp_path):
    path = tmp_path / "run0.txt"
    path.write_text("0 0 0.5\n1e-9 0.2 volts\n")
    with pytest.raises(session.SessionError, match="cannot read"):
        session.parse_waves(path, ["v(a)", "v(y)"], 1e-9)


def test_missing_waves(tmp_path):
    with pytest.raises(session.SessionError):
        session.parse_waves(tmp_path / "run0.txt", ["v(a)"], 1e-9)


# cell descriptions

def test_inverter_description():
    model = cell_model.load("INV_1")
    assert model.inputs == ["A"] and list(model.outputs) == ["Y"]
    assert [(arc.related, arc.pin, arc.sense) for arc in model.arcs] == [("A", "Y", "negative_unate")]


def test_description_with_a_stranger_pin(tmp_path):
    folder = tmp_path / "cells" / "INV_1"
    folder.mkdir(parents=True)
    (folder / "INV_1.spice").write_text((ROOT / "cells" / "INV_1" / "INV_1.spice").read_text())
    (folder / "cell.toml").write_text('[pins.A]\ndirection = "input"\n[pins.Y]\ndirection = "output"\nfunction = "!B"\n')
    with pytest.raises(cell_model.CellError, match="B"):
        cell_model.load("INV_1", root=tmp_path)


def test_garbled_description(tmp_path):
    folder = tmp_path / "cells" / "INV_1"
    folder.mkdir(parents=True)
    (folder / "INV_1.spice").write_text((ROOT / "cells" / "INV_1" / "INV_1.spice").read_text())
    (folder / "cell.toml").write_text('[pins.A\ndirection = "input"\n')
    with pytest.raises(cell_model.CellError):
        cell_model.load("INV_1", root=tmp_path)


# views

def inverter_result():
    tables = {kind: [[1e-9, 2e-9], [3e-9, 4e-9]] for kind in
              ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    tables |= {"rise_power": [[1e-16] * 2] * 2, "fall_power": [[-1e-17] * 2] * 2}
    return {"cell": "INV_1", "corner": {"name": "tt_025C_0v50", "process": "tt", "vdd": 0.5, "temp": 25.0},
            "index": {"slew": [1e-9, 1e-8], "load": [1e-15, 1e-14]},
            "arcs": [{"pin": "Y", "related": "A", "sense": "negative_unate", "tables": tables}],
            "capacitance": {"A": {"rise": 3e-15, "fall": 3.1e-15}},
            "leakage": [{"when": "!A", "watts": 1e-13}, {"when": "A", "watts": 4e-12}]}


def test_liberty_text_reads_back():
    model = cell_model.load("INV_1")
    text = liberty.library_text("tt_025C_0v50", [model], {"INV_1": inverter_result()}, {"INV_1": 7.5072})
    library = liberty_reader.parse(text)
    cell = library.one("cell", "INV_1")
    assert cell.attributes["area"] == "7.5072"
    timing = cell.one("pin", "Y").one("timing")
    assert timing.table("cell_rise") == [[1, 2], [3, 4]]
    assert cell.one("pin", "A").attributes["fall_capacitance"] == "0.0031"
    assert cell.one("pin", "A").attributes["max_transition"] == "10"


@pytest.mark.parametrize("rise, fall", [(3e-15, 3.1e-15), (3.1e-15, 3e-15)])
def test_pin_capacitance_is_the_larger_edge(rise, fall):
    result = inverter_result()
    result["capacitance"]["A"] = {"rise": rise, "fall": fall}
    view = liberty.cell_view(cell_model.load("INV_1"), result, 7.5072)
    assert view["inputs"][0]["capacitance"] == 3.1e-15


def test_liberty_result_missing_leakage():
    result = inverter_result()
    del result["leakage"]
    with pytest.raises(lef.ViewError, match="leakage"):
        liberty.library_text("tt_025C_0v50", [cell_model.load("INV_1")], {"INV_1": result}, {"INV_1": 7.5072})


def test_liberty_template_missing_field():
    template = liberty.liberty_environment().get_template("library.lib.j2")
    with pytest.raises((jinja2.UndefinedError, lef.ViewError)):
        template.render(library="x", corner={"name": "tt", "temp": 25, "vdd": 0.5}, index={"slew": [1e-9], "load": [1e-15]},
                        template_name="1x1", max_transition=1e-9, cells=[{"name": "INV_1", "physical": False}])


def test_liberty_for_another_corner():
    with pytest.raises(lef.ViewError, match="not ss_025C_0v50"):
        liberty.library_text("ss_025C_0v50", [cell_model.load("INV_1")], {"INV_1": inverter_result()}, {"INV_1": 7.5})


def test_specify_delay_is_the_stated_table_entry():
    library = liberty_reader.parse((CASES / "characterise" / "mini.lib").read_text())
    functional = (ROOT / "cells" / "INV_1" / "INV_1.v").read_text()
    text = verilog.timing_view(functional, "INV_1", library, "cells/INV_1/INV_1.v")
    i, j = verilog.POINT
    assert f"(A => Y) = ({[[1, 2, 3], [4, 5, 6], [7, 8, 9]][i][j]:.3f}, {[[11, 12, 13], [14, 15, 16], [17, 18, 19]][i][j]:.3f});" in text


def test_committed_timing_view_matches_committed_liberty():
    library = liberty_reader.parse((ROOT / "views" / "lib" / "unflipped_rows__tt_025C_0v50.lib").read_text())
    (related, pin, _, _, rise, fall), = verilog.path_delays(library, "INV_1")
    text = (ROOT / "views" / "verilog" / "INV_1.v").read_text()
    assert f"({related} => {pin}) = ({rise:.3f}, {fall:.3f});" in text


@pytest.mark.parametrize("case", ["bare_word.lib", "bare_word_with_semicolon.lib"])
def test_liberty_group_holding_a_bare_word(case):
    with pytest.raises(liberty_reader.LibertyError, match="^dont_touch is neither an attribute nor a group$"):
        liberty_reader.parse((CASES / "characterise" / case).read_text())


def test_unreadable_liberty():
    with pytest.raises(liberty_reader.LibertyError):
        liberty_reader.parse("library (x) { cell (INV_1) { area : 1 ; }")
