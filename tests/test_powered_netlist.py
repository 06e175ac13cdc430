import re
import tomllib

import pytest

from unflipped_rows import build
from unflipped_rows.flow import netlist_bench, timing
from unflipped_rows.views import liberty_reader, verilog
from unflipped_rows.views.lef import ViewError
from helpers import CASES, ROOT

VERILOG_CASES = CASES / "verilog"
BLOCK = ROOT / "build" / "block"
# A cell with no Liberty yet has no timing view, and signoff/library.toml names the model that stands in.
OWN_MODELS = {entry["name"]: ROOT / entry["verilog"]
              for entry in tomllib.loads((ROOT / "signoff" / "library.toml").read_text()).get("cell", [])
              if "verilog" in entry}
BUILT_VIEWS = sorted((ROOT / "build" / "verilog").glob("*.v")) + sorted(OWN_MODELS.values())
COMMITTED_VIEWS = sorted((ROOT / "views" / "verilog").glob("*.v"))
# the DLRTP_DICE pair holds x until it is reset
BLOCK_RESET = {"reset_b": 0}


def case_pair(powered, tmp_path, views=COMMITTED_VIEWS, unpowered="pair.v"):
    return netlist_bench.compare_netlists(VERILOG_CASES / powered, VERILOG_CASES / unpowered, views, tmp_path)


def write_case(tmp_path, name, edit):
    path = tmp_path / name
    path.write_text(edit((VERILOG_CASES / "pair_powered.v").read_text()))
    return path


# supply ports of the cell views

@pytest.mark.parametrize("name", build.cell_names())
def test_cell_views_have_supply_ports_only_when_powered(name):
    view = OWN_MODELS.get(name, ROOT / "views" / "verilog" / f"{name}.v")
    for path in (ROOT / "cells" / name / f"{name}.v", view):
        text = path.read_text()
        verilog.check_supplies(text, name, path.name)
        powered = verilog.header_ports(verilog.preprocess(text, {verilog.POWER_MACRO}, path.name), name, path.name)
        plain = verilog.header_ports(verilog.preprocess(text, set(), path.name), name, path.name)
        declared = {port: direction for port, direction in powered.items() if port in verilog.SUPPLIES}
        assert declared == dict.fromkeys(verilog.SUPPLIES, "inout")
        assert not set(verilog.SUPPLIES) & set(plain)


def test_model_without_well_ports_fails():
    text = (ROOT / "cells" / "DLRTP_DICE" / "DLRTP_DICE.v").read_text()
    text = text.replace("    inout  VNB,\n", "")
    assert "inout  VNB" not in text
    with pytest.raises(ViewError, match="DLRTP_DICE lacks the inout supply ports VNB"):
        verilog.check_supplies(text, "DLRTP_DICE", "DLRTP_DICE.v")


def test_model_without_supply_ports_fails():
    text = (VERILOG_CASES / "INV_1_unpowered.v").read_text()
    with pytest.raises(ViewError, match="lacks the inout supply ports VPWR, VGND, VPB, VNB"):
        verilog.check_supplies(text, "INV_1", "INV_1_unpowered.v")


def test_model_with_two_supply_ports_fails():
    text = (VERILOG_CASES / "INV_1_two_supplies.v").read_text()
    with pytest.raises(ViewError, match="lacks the inout supply ports VPB, VNB$"):
        verilog.check_supplies(text, "INV_1", "INV_1_two_supplies.v")


def test_supply_ports_outside_the_ifdef_fail():
    text = (VERILOG_CASES / "INV_1_supplies_always.v").read_text()
    with pytest.raises(ViewError, match="has VPWR, VGND, VPB, VNB when USE_POWER_PINS is not defined"):
        verilog.check_supplies(text, "INV_1", "INV_1_supplies_always.v")


def test_timing_view_of_a_model_without_supply_ports_is_not_written():
    library = liberty_reader.parse((CASES / "characterise" / "mini.lib").read_text())
    text = (VERILOG_CASES / "INV_1_unpowered.v").read_text()
    with pytest.raises(ViewError, match="INV_1_unpowered.v: with USE_POWER_PINS defined, INV_1 lacks"):
        verilog.timing_view(text, "INV_1", library, "INV_1_unpowered.v")


def test_unclosed_ifdef_fails():
    text = (ROOT / "cells" / "TAP" / "TAP.v").read_text().replace("`endif", "")
    with pytest.raises(ViewError, match="has no `endif"):
        verilog.check_supplies(text, "TAP", "TAP.v")


# routed block

def test_powered_block_matches_unpowered_every_cycle(tmp_path):
    faults, trace = netlist_bench.compare_netlists(BLOCK / "6_final_powered.v", BLOCK / "6_final.v", BUILT_VIEWS, tmp_path,
                                                   start=BLOCK_RESET)
    assert faults == []
    assert len(trace) == netlist_bench.CYCLES
    _, ports = netlist_bench.read_ports((BLOCK / "6_final.v").read_text(), "6_final.v")
    outputs = [port.name for port in ports if port.direction == "output"]
    assert len(outputs) == 9
    for index, name in enumerate(outputs):
        assert {values[index] for values in trace} == {"0", "1"}, f"{name} never toggles"
    command = (tmp_path / "powered" / "iverilog.cmd").read_text()
    assert "-DUSE_POWER_PINS" in command and "-gspecify" in command


def test_block_without_its_reset_starts_with_q_unknown(tmp_path):
    faults, _ = netlist_bench.compare_netlists(BLOCK / "6_final_powered.v", BLOCK / "6_final.v", BUILT_VIEWS, tmp_path,
                                               start={"reset_b": 1})
    assert faults and faults[0].startswith("cycle 0: q has not settled (x in ")
    assert all(re.match(r"cycle \d+: q has not settled", fault) for fault in faults)


def test_first_cycle_takes_the_start_values():
    ports = [netlist_bench.Port(name, direction, 1)
             for name, direction in (("a", "input"), ("reset_b", "input"), ("y", "output"))]
    plain = netlist_bench.stimulus(ports, 8, 3)
    reset = netlist_bench.stimulus(ports, 8, 3, {"reset_b": 0})
    assert reset[0] == {"a": plain[0]["a"], "reset_b": 0} and reset[1:] == plain[1:]


def test_start_value_of_no_input_fails():
    ports = [netlist_bench.Port("a", "input", 1), netlist_bench.Port("y", "output", 1)]
    with pytest.raises(netlist_bench.BenchError, match="the first cycle sets reset_b, y, which the block has as no input"):
        netlist_bench.stimulus(ports, 8, 3, {"reset_b": 0, "y": 1})


def test_powered_block_ties_every_instance():
    powered = netlist_bench.instances((BLOCK / "6_final_powered.v").read_text(), "6_final_powered.v")
    plain = netlist_bench.instances((BLOCK / "6_final.v").read_text(), "6_final.v")
    assert sorted(instance.name for instance in powered) == sorted(instance.name for instance in plain)
    assert {instance.cell for instance in powered} == set(build.cell_names())
    for instance in powered:
        assert instance.pins.get("VPWR") == "VPWR" and instance.pins.get("VGND") == "VGND", instance.name


def test_bench_period_exceeds_the_worst_arrival():
    text = (BLOCK / "6_final_powered.v").read_text()
    period = netlist_bench.settle_period(text, BUILT_VIEWS, "6_final_powered.v")
    arrival = timing.read_path_file(BLOCK / "sta_tt.rpt").arrival
    assert arrival > 0 and period > arrival


# comparison on hand-written pairs

def test_case_pair_matches(tmp_path):
    faults, trace = case_pair("pair_powered.v", tmp_path)
    assert faults == [] and len(trace) == netlist_bench.CYCLES


def test_case_swapped_inverter_output_is_a_mismatch(tmp_path):
    faults, _ = case_pair("pair_powered_swapped.v", tmp_path)
    assert faults
    assert all(re.match(r"cycle \d+: y[01] is [01] in pair_powered_swapped.v and [01] in pair.v$", fault) for fault in faults)
    assert any(" y0 " in fault for fault in faults) and any(" y1 " in fault for fault in faults)


def test_case_open_supply_has_not_settled(tmp_path):
    faults, _ = case_pair("pair_powered_open_supply.v", tmp_path)
    assert len(faults) == netlist_bench.CYCLES
    assert all(re.match(r"cycle \d+: y1 has not settled \(x in ", fault) for fault in faults)


def test_compare_reports_short_trace_and_unknown_values():
    ports = [netlist_bench.Port("y", "output", 1)]
    faults = netlist_bench.compare([["1"], ["z"]], [["1"]], ports, ("a.v", "b.v"))
    assert faults == ["a.v printed 2 cycles and b.v 1"]
    assert netlist_bench.compare([["x"]], [["1"]], ports) == ["cycle 0: y has not settled (x in first, 1 in second)"]


# error paths of the bench

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist_bench.BenchError, match="missing.v: No such file"):
        case_pair("missing.v", tmp_path)


def test_missing_view_fails(tmp_path):
    with pytest.raises(netlist_bench.BenchError, match="INV_1.v: No such file"):
        case_pair("pair_powered.v", tmp_path, views=[tmp_path / "INV_1.v"])


def test_view_of_a_cell_missing_fails(tmp_path):
    views = [path for path in COMMITTED_VIEWS if path.name != "TAP.v"]
    with pytest.raises(netlist_bench.BenchError, match="no timing view of TAP"):
        case_pair("pair_powered.v", tmp_path, views=views)


def test_views_without_specify_delays_fail(tmp_path):
    views = []
    for path in COMMITTED_VIEWS:
        views.append(tmp_path / path.name)
        views[-1].write_text(re.sub(r"specify.*?endspecify", "", path.read_text(), flags=re.S))
    with pytest.raises(netlist_bench.BenchError, match="no instance has a specify delay"):
        case_pair("pair_powered.v", tmp_path, views=views)


def test_port_without_direction_fails(tmp_path):
    path = write_case(tmp_path, "garbled.v", lambda text: text.replace(" input a1;\n", ""))
    with pytest.raises(netlist_bench.BenchError, match="port a1 of pair has no direction"):
        netlist_bench.compare_netlists(path, VERILOG_CASES / "pair.v", COMMITTED_VIEWS, tmp_path)


def test_netlists_with_other_ports_fail(tmp_path):
    path = write_case(tmp_path, "renamed.v", lambda text: text.replace("y1", "y9"))
    with pytest.raises(netlist_bench.BenchError, match="not have the same module and signal ports"):
        netlist_bench.compare_netlists(path, VERILOG_CASES / "pair.v", COMMITTED_VIEWS, tmp_path)


def test_netlist_of_two_modules_fails(tmp_path):
    path = write_case(tmp_path, "two.v", lambda text: text + text.replace("module pair", "module other"))
    with pytest.raises(netlist_bench.BenchError, match="2 modules"):
        netlist_bench.compare_netlists(path, VERILOG_CASES / "pair.v", COMMITTED_VIEWS, tmp_path)


def test_inout_that_is_no_supply_fails(tmp_path):
    path = write_case(tmp_path, "inout.v", lambda text: text.replace(" input a1;", " inout a1;"))
    with pytest.raises(netlist_bench.BenchError, match="inout port a1 of pair is not a supply"):
        netlist_bench.compare_netlists(path, VERILOG_CASES / "pair.v", COMMITTED_VIEWS, tmp_path)


def test_netlist_that_does_not_compile_fails(tmp_path):
    path = write_case(tmp_path, "bad_pin.v", lambda text: text.replace(".Y(y1)", ".Z(y1)"))
    with pytest.raises(netlist_bench.BenchError, match=r"(?s)iverilog failed on .*bad_pin.v: .*port ``Z'' is not a port of u_2"):
        netlist_bench.compare_netlists(path, VERILOG_CASES / "pair.v", COMMITTED_VIEWS, tmp_path)


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(netlist_bench.BenchError, match="iverilog is not on the path"):
        case_pair("pair_powered.v", tmp_path)


def test_every_characterised_cell_has_a_timing_view():
    line = next(line for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith("CELLS :="))
    characterised = line.split(":=", 1)[1].split()
    assert characterised
    for name in characterised:
        assert (ROOT / "views" / "verilog" / f"{name}.v").exists(), name
