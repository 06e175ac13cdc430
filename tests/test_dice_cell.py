import shutil

import pytest

from unflipped_rows.characterise import cell as cell_model
from unflipped_rows.layout import record
from helpers import ROOT

FOLDER = ROOT / "cells" / "DLRTP_DICE"
SCHEMATIC = FOLDER / "DLRTP_DICE.spice"


@pytest.fixture(scope="module")
def dice():
    return cell_model.load("DLRTP_DICE")


def test_groups_hold_every_device_once(dice):
    devices = record.schematic_devices(SCHEMATIC, "DLRTP_DICE")
    grouped = [device for members in dice.groups.values() for device in members]
    assert sorted(grouped) == sorted(devices)
    assert sorted(dice.groups) == ["G1", "G2", "G3", "G4"]


def test_strike_nodes_are_every_internal_net(dice):
    nets = cell_model.schematic_nets(SCHEMATIC, "DLRTP_DICE")
    internal = {net for net in nets if net not in dice.ports}
    assert set(dice.strike.nodes) == internal
    assert {node for node, role in dice.strike.nodes.items() if role == "storage"} == set(dice.strike.storage)


def test_storage_levels_are_two_complementary_pairs(dice):
    levels = dice.strike.storage
    assert levels == {"X1": 1, "X2": 0, "X3": 1, "X4": 0}


@pytest.mark.parametrize("node, kinds", [("X1", {"n", "p"}), ("SP2", {"p"}), ("SNB4", {"n"}), ("TN2", {"n"}),
                                         ("EB4", {"n", "p"})])
def test_diffusion_kinds_of_nodes(node, kinds):
    assert cell_model.schematic_nets(SCHEMATIC, "DLRTP_DICE")[node] == kinds


def copy_cell(tmp_path, edit):
    folder = tmp_path / "cells" / "DLRTP_DICE"
    shutil.copytree(FOLDER, folder)
    path = folder / "cell.toml"
    path.write_text(edit(path.read_text()))
    return tmp_path


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('clear = "!RESET_B"\n', ""), r"\[latch\] must give exactly"),
    (lambda text: text.replace('data_in = "D"', 'data_in = "E"'), r"latch data_in = E names \['E'\]"),
    (lambda text: text.replace('"XRS4",\n]', '"XRS4", "XSP1",\n]'), "XSP1 is in groups G1 and G4"),
    (lambda text: text.replace('X4 = "storage"', 'X4 = "data"'), r"storage nodes \['X4'\]"),
    (lambda text: text.replace('EN2 = "enable"', 'EN2 = "clock"'), "EN2 has role 'clock'"),
    (lambda text: text.replace("X2 = 0\n", "X2 = 2\n"), "level of 0 or 1"),
    (lambda text: text.replace("[strike.nodes]", "[strike.others]"), "must give storage, enables, nodes and pairs"),
    (lambda text: text.replace('q0 = [["X2", "X4"]', 'q0 = [["X2", "X9"]'), r"q0 holds \['X2', 'X9'\]"),
    (lambda text: text.replace('q1 = [["X1", "X3"], ["X1", "X4"]', 'q1 = [["X1", "X3"], ["X3", "X1"]'),
     r"q1 lists \['X3', 'X1'\] twice"),
    (lambda text: text.replace("q0 = ", "q2 = "), "must give q1 and q0"),
    (lambda text: text.replace("[strike.enables.X2]\nEB2 = 0\n\n[strike.enables.X4]\nEB4 = 0\n", "[strike.enables]\n"),
     "enables of the written storage nodes and no other"),
    (lambda text: text.replace("[strike.enables.X4]", "[strike.enables.SP2]"),
     "enables of the written storage nodes and no other"),
    (lambda text: text.replace("[strike.enables.X4]", "[strike.enables.X9]"),
     "enables of the written storage nodes and no other"),
    (lambda text: text.replace("EB2 = 0\n\n", "EB2 = 2\n\n"), "strike.enables.X2 must give"),
    (lambda text: text.replace("EB4 = 0\n\n", "EB4 = 0\nDD4 = 1\n\n"), r"enables \['DD4'\] of X4"),
])
def test_garbled_cell_description_fails(tmp_path, edit, message):
    root = copy_cell(tmp_path, edit)
    with pytest.raises(cell_model.CellError, match=message):
        cell_model.load("DLRTP_DICE", root=root)


@pytest.mark.parametrize("written", [["X2"], ["X4"], ["X2", "X4"]])
def test_enables_of_a_subset_of_storage_nodes(tmp_path, written):
    def edit(text):
        start = text.index("[strike.enables.X2]")
        end = text.index("\n# Storage node pairs")
        tables = "".join(f"[strike.enables.{node}]\nEB{node[1]} = 0\n\n" for node in written)
        return text[:start] + tables + text[end:]
    enables = cell_model.load("DLRTP_DICE", root=copy_cell(tmp_path, edit)).strike.enables
    assert sorted(enables) == written


def test_logic_cell_without_well_ports_fails(tmp_path):
    folder = tmp_path / "cells" / "DLRTP_DICE"
    shutil.copytree(FOLDER, folder)
    schematic = folder / "DLRTP_DICE.spice"
    schematic.write_text(schematic.read_text().replace("VGND VNB VPB VPWR Q", "VGND VPB VPWR Q"))
    with pytest.raises(cell_model.CellError, match="has no VNB port, and no cell ties its own wells"):
        cell_model.load("DLRTP_DICE", root=tmp_path)


def test_unknown_device_line_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt BAD A Y VGND VPWR\nXR A Y sky130_fd_pr__res_generic_po w=1 l=1\n.ends\n")
    with pytest.raises(cell_model.CellError, match="not understood"):
        cell_model.schematic_nets(path, "BAD")


def test_off_diffusion_of_each_storage_node(dice):
    assert [dice.strike.kind(node, 1) for node in ("X1", "X2", "X3", "X4")] == ["n", "p", "n", "p"]
    assert [dice.strike.kind(node, 0) for node in ("X1", "X2", "X3", "X4")] == ["p", "n", "p", "n"]
