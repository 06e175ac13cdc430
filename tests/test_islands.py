import json
import math
import shutil

import gdstk
import pytest

from unflipped_rows import rules as rule_table
from unflipped_rows.characterise import cell as cell_model
from unflipped_rows.hardening import islands
from unflipped_rows.layout import record
from unflipped_rows.layout.cell import Cell, Contact, Gate, snap
from helpers import CASES

CASE = CASES / "islands" / "cells" / "RING4"
SITES = 36
N_BOTTOM = 0.5
PITCH = 3.5

# strips along x: a contact by its net, a gate as (device, gate net, finger)
STRIPS = {
    "N1": ["VGND", ("XN1", "X2"), "X1", ("XC1", "A"), "VGND"],
    "N2": ["Y", ("XYN", "A"), "VGND", ("XN2", "X3"), "X2", ("XC2", "A"), "VGND"],
    "N3": ["VGND", ("XN3", "X4"), "X3", ("XC3", "A"), "VGND"],
    "N4": ["VGND", ("XN4", "X1"), "X4", ("XC4", "A"), "VGND"],
    "P1": ["VPWR", ("XP1", "X4"), "X1"],
    "P2": ["Y", ("XYP", "A"), "VPWR", ("XP2", "X1"), "X2"],
    "P3": ["VPWR", ("XP3", "X2"), "X3"],
    "P4": ["VPWR", ("XP4", "X3"), "X4", ("XP4", "X3", 2), "VPWR"],
    "N1a": ["VGND", ("XN1", "X2"), "X1"],
    "N1b": ["X1", ("XC1", "A"), "VGND"],
    "P4a": ["VPWR", ("XP4", "X3"), "X4"],
    "P4b": ["VPWR", ("XP4", "X3", 2), "X4"],
}

# DLRTP_DICE's order: G1 G2 G3 G4 on the n side, G2 G3 G4 G1 on the p side
ORDER = {"N1": 0, "N2": 1, "N3": 2, "N4": 3, "P2": 0, "P3": 1, "P4": 2, "P1": 3}


@pytest.fixture(scope="module")
def rules():
    return rule_table.load()


@pytest.fixture
def root(tmp_path):
    shutil.copytree(CASE, tmp_path / "cells" / "RING4")
    return tmp_path


def draw(rules, places=None, implants=True, rows=None, folded=()):
    """RING4 with each strip at its x. rows gives a strip its own (y, width) in place of its side's, and each
    device of folded has one gate strip through both its fingers with a poly contact between them."""
    places = places or {name: 0.5 + PITCH * slot for name, slot in ORDER.items()}
    rows = rows or {}
    cell = Cell("RING4", SITES, rules)
    if implants:
        cell.template()
    for name, x in places.items():
        kind = name[0].lower()
        device = rules.devices["nfet" if kind == "n" else "pfet"]
        y = N_BOTTOM if kind == "n" else snap(rules.nwell_edge + rules["nwell.enclosure.pdiff"])
        y, width = rows.get(name, (y, device["width"]))
        items = [Contact(item) if isinstance(item, str) else Gate(item[0], item[1], device["length"], *item[2:])
                 for item in STRIPS[name]]
        cell.island(name, kind, snap(x), y, width, items)
    for device in cell.devices:
        if device.name not in folded:
            cell.gate_poly(device.name, finger=device.finger)
    for name in folded:
        first, second = cell.device(name, 1), cell.device(name, 2)
        cell.gate_poly(name, high=second.gate[3] + rules["poly.endcap"])
        cell.poly_contact(first.gate_net, (first.gate[0] + first.gate[2]) / 2, (first.gate[3] + second.gate[1]) / 2)
    return cell


def write(cell, root):
    folder = root / "build" / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    gds, placement = folder / "RING4.gds", folder / "RING4.placement.json"
    cell.write_gds(gds)
    record.write(cell, placement)
    return gds, placement


def run(cell, root, rules):
    return islands.check("RING4", *write(cell, root), rules, root=root)


def edit(root, name, old, new):
    path = root / "cells" / "RING4" / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def pairs_only(root, q1, q0="[]"):
    path = root / "cells" / "RING4" / "cell.toml"
    text = path.read_text()
    start = text.index("q1 = ")
    end = text.index("\n", text.index("q0 = "))
    path.write_text(text[:start] + f"q1 = {q1}\nq0 = {q0}" + text[end:])


def length(rules, name):
    box = draw(rules, {name: 0.5}).islands[name].box
    return box[2] - box[0]


def pair(report, label):
    found = [p for p in report.pairs if p.label == label]
    assert len(found) == 1, [p.label for p in report.pairs]
    return found[0]


# clean cell

def test_clean_cell_passes(root, rules):
    cell = draw(rules)
    report = run(cell, root, rules)
    assert report.passed, report.faults
    assert sorted((i.name, i.kind, i.groups) for i in report.islands) == [
        ("N1", "n", ["G1"]), ("N2", "n", ["G2"]), ("N3", "n", ["G3"]), ("N4", "n", ["G4"]),
        ("P1", "p", ["G1"]), ("P2", "p", ["G2"]), ("P3", "p", ["G3"]), ("P4", "p", ["G4"])]

    # exactly the cell's own pair list, each on its off diffusion
    model = cell_model.load("RING4", root=root)
    assert [(p.value, p.nodes) for p in report.pairs] == [(value, nodes) for value in (1, 0)
                                                          for nodes in model.strike.pairs[value]]
    box = {name: island.box for name, island in cell.islands.items()}
    same = pair(report, "X1n-X3n while Q=1")
    assert same.islands == ("N1", "N3")
    assert same.distance == pytest.approx(box["N3"][0] - box["N1"][2], abs=1e-6)
    diagonal = pair(report, "X1n-X4p while Q=1")
    assert diagonal.islands == ("N1", "P4")
    assert diagonal.distance == pytest.approx(math.hypot(box["P4"][0] - box["N1"][2], box["P4"][1] - box["N1"][3]),
                                              abs=1e-6)
    assert pair(report, "X1p-X3p while Q=0").islands == ("P1", "P3")


def test_report_text(root, rules):
    cell = draw(rules)
    report = run(cell, root, rules)
    lines = report.text().splitlines()
    gap = cell.islands["N3"].box[0] - cell.islands["N1"].box[2]
    assert lines[0] == "cell RING4"
    assert "island N1: n, G1" in lines and "island P1: p, G1" in lines
    assert f"pair X1n-X3n while Q=1: {gap:.3f} um, islands N1 and N3" in lines
    assert sum(line.startswith("pair ") for line in lines) == 8
    assert sum(line.startswith("island ") for line in lines) == 8
    assert lines[-2].startswith("least pair: ") and lines[-2].endswith("pair_spacing 2 um")
    assert lines[-1] == "verdict: pass"


# merging

@pytest.mark.parametrize("stub", [(-0.1, 0.0, 1.2, 0.2), (0.0, 0.0, 1.2, 0.2), (0.0, 0.42, 1.2, 0.7)],
                         ids=["overlapping", "abutting", "corner"])
def test_touching_diffusion_joins_its_island(root, rules, stub):
    cell = draw(rules)
    right, bottom = cell.islands["N1"].box[2], cell.islands["N1"].box[1]
    cell.rect("diff", right + stub[0], bottom + stub[1], right + stub[2], bottom + stub[3])
    report = run(cell, root, rules)
    assert report.passed, report.faults
    assert len(report.islands) == 8
    closer = pair(report, "X1n-X3n while Q=1")
    assert closer.islands == ("N1", "N3")
    assert closer.distance == pytest.approx(cell.islands["N3"].box[0] - (right + 1.2), abs=1e-6)


def test_diffusion_without_a_gate(root, rules):
    cell = draw(rules)
    cell.rect("diff", 14.0, N_BOTTOM, 15.0, N_BOTTOM + 0.42)
    report = run(cell, root, rules)
    assert report.passed, report.faults
    assert "island at (14, 0.5): n, no group" in report.text()


def test_bridged_islands_of_two_groups(root, rules):
    cell = draw(rules)
    a, b = cell.islands["N1"].box, cell.islands["N2"].box
    cell.rect("diff", a[2] - 0.1, a[1], b[0] + 0.1, a[1] + 0.2)
    report = run(cell, root, rules)
    assert not report.passed
    assert "islands N1 and N2 of the record share one drawn island" in report.faults
    assert "island N1+N2 holds devices of groups G1 and G2" in report.faults
    assert len(report.islands) == 7


def test_two_groups_on_one_island(root, rules):
    edit(root, "cell.toml", '"XYP", "XYN"]', '"XYP"]')
    edit(root, "cell.toml", 'G1 = ["XP1", "XN1", "XC1"]', 'G1 = ["XP1", "XN1", "XC1", "XYN"]')
    report = run(draw(rules), root, rules)
    assert "island N2 holds devices of groups G1 and G2" in report.faults
    assert "island N2: n, G1+G2" in report.text()
    assert report.text().endswith("verdict: fail\n")


def test_recorded_island_cut_in_two(root, rules):
    cell = draw(rules)
    island = cell.islands["N1"]
    _, low, high = next(column for column in island.columns if column[0] == "X1")
    cell.shapes = [shape for shape in cell.shapes if not (shape.layer == "diff" and shape.box == island.box)]
    x0, y0, x1, y1 = island.box
    cell.rect("diff", x0, y0, low + 0.01, y1)
    cell.rect("diff", high - 0.01, y0, x1, y1)
    report = run(cell, root, rules)
    assert "island N1 of the record is drawn as 2 separate islands (XN1; XC1)" in report.faults
    assert {"N1/1", "N1/2"} <= {i.name for i in report.islands}


def test_gate_off_its_recorded_island(root, rules):
    gds, placement = write(draw(rules), root)
    data = json.loads(placement.read_text())
    next(d for d in data["devices"] if d["name"] == "XC1")["island"] = "N2"
    placement.write_text(json.dumps(data))
    report = islands.check("RING4", gds, placement, rules, root=root)
    assert any(fault.startswith("island N2 of the record is drawn as 2 separate islands") for fault in report.faults)
    assert "islands N1 and N2 of the record share one drawn island" in report.faults


# pair spacing

def limit_places(rules, gap):
    """N1 and N3 gap apart; every other island well away."""
    start = 0.5 + length(rules, "N1") + gap
    return {"N1": 0.5, "N3": start, "N2": start + 2.5, "N4": start + 6.0,
            "P1": 0.5, "P2": 3.5, "P3": 7.0, "P4": 10.0}


@pytest.mark.parametrize("offset, passes", [(-0.005, False), (0.0, True), (0.005, True)])
def test_pair_at_the_spacing(root, rules, offset, passes):
    pairs_only(root, '[["X1", "X3"]]')
    spacing = rules.hardening["pair_spacing"]
    report = run(draw(rules, limit_places(rules, spacing + offset)), root, rules)
    found = pair(report, "X1n-X3n while Q=1")
    assert found.distance == pytest.approx(spacing + offset, abs=1e-6)
    assert report.passed == passes
    if not passes:
        assert report.faults == [f"X1n-X3n while Q=1 is {spacing + offset:.3f} um apart on islands N1 and N3, "
                                 f"under pair_spacing ({spacing:g} um)"]


@pytest.mark.parametrize("listed", [("X1", "X3", "X2", "X4"), ("X2", "X4", "X1", "X3")], ids=["n first", "p first"])
@pytest.mark.parametrize("n_gap, p_gap", [(3.0, 2.5), (2.5, 3.0)], ids=["p closer", "n closer"])
def test_least_of_two_pairs(root, rules, listed, n_gap, p_gap):
    pairs_only(root, f'[["{listed[0]}", "{listed[1]}"], ["{listed[2]}", "{listed[3]}"]]')
    n_start = 0.5 + length(rules, "N1") + n_gap
    p_start = 0.5 + length(rules, "P2") + p_gap
    places = {"N1": 0.5, "N3": n_start, "N2": n_start + 2.5, "N4": n_start + 6.0,
              "P2": 0.5, "P4": p_start, "P1": p_start + 3.5, "P3": p_start + 6.5}
    report = run(draw(rules, places), root, rules)
    assert report.passed, report.faults
    least = report.least
    assert least.distance == pytest.approx(min(n_gap, p_gap), abs=1e-6)
    assert least.label == ("X2p-X4p while Q=1" if p_gap < n_gap else "X1n-X3n while Q=1")
    assert f"least pair: {least.label}, {least.distance:.3f} um" in report.text()


@pytest.mark.parametrize("near, far", [("N1a", "N1b"), ("N1b", "N1a")])
def test_nearest_of_a_groups_two_islands(root, rules, near, far):
    pairs_only(root, '[["X1", "X3"]]')
    middle = 6.0
    places = {near: middle - 2.5 - length(rules, near), "N3": middle, far: middle + length(rules, "N3") + 3.0,
              "N2": 12.8, "N4": 0.3, "P1": 0.5, "P2": 3.5, "P3": 7.0, "P4": 10.0}
    report = run(draw(rules, places), root, rules)
    assert report.passed, report.faults
    found = pair(report, "X1n-X3n while Q=1")
    assert found.islands == (near, "N3")
    assert found.distance == pytest.approx(2.5, abs=1e-6)


def test_group_without_an_island_of_the_struck_kind(root, rules):
    edit(root, "RING4.spice", "XP3 X3 X2 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8\n", "")
    edit(root, "cell.toml", 'G3 = ["XP3", "XN3", "XC3"]', 'G3 = ["XN3", "XC3"]')
    places = {name: 0.5 + PITCH * slot for name, slot in ORDER.items() if name != "P3"}
    report = run(draw(rules, places), root, rules)
    assert report.faults == ["X3 collects on p diffusion, and no p island holds group G3's devices"]
    assert "pair X4n-X3p while Q=0: no island" in report.text()
    assert "pair X1p-X3p while Q=0: no island" in report.text()


# folded group

def fold_rows(rules):
    """(y, width) of the lower and upper strip of a folded p island, a row of poly contacts apart."""
    width = rules["pfet.width"]
    low = snap(rules.nwell_edge + rules["nwell.enclosure.pdiff"])
    apart = rules["licon.size"] + 2 * rules["licon.poly.spacing.pdiff"]
    return (low, width), (snap(low + width + apart), width)


def draw_folded(rules, p2_row, gap):
    """RING4 with G4's p island folded into P4a under P4b, and P2 gap to their left in the row of one of them."""
    lower, upper = fold_rows(rules)
    fold = 8.0
    places = {"N1": 0.5, "N2": 4.0, "N3": 7.5, "N4": 11.0,
              "P2": fold - gap - length(rules, "P2"), "P4a": fold, "P4b": fold, "P3": 11.0, "P1": 14.0}
    return draw(rules, places, rows={"P4a": lower, "P4b": upper, "P2": upper if p2_row == "upper" else lower},
                folded=["XP4"])


@pytest.mark.parametrize("p2_row, near", [("lower", "P4a"), ("upper", "P4b")])
@pytest.mark.parametrize("offset, passes", [(-0.005, False), (0.0, True)])
def test_folded_group_is_measured_from_its_nearer_strip(root, rules, p2_row, near, offset, passes):
    pairs_only(root, '[["X2", "X4"]]')
    spacing = rules.hardening["pair_spacing"]
    cell = draw_folded(rules, p2_row, spacing + offset)
    report = run(cell, root, rules)
    folded = [island for island in report.islands if island.name in ("P4a", "P4b")]
    assert [(island.kind, island.groups) for island in folded] == [("p", ["G4"])] * 2
    found = pair(report, "X2p-X4p while Q=1")
    assert found.islands == ("P2", near)
    assert found.distance == pytest.approx(spacing + offset, abs=1e-6)
    assert report.passed == passes, report.faults
    if not passes:
        assert report.faults == [f"X2p-X4p while Q=1 is {spacing + offset:.3f} um apart on islands P2 and {near}, "
                                 f"under pair_spacing ({spacing:g} um)"]


def test_folded_strips_lie_a_contact_row_apart(rules):
    cell = draw_folded(rules, "lower", 3.0)
    lower, upper = cell.islands["P4a"].box, cell.islands["P4b"].box
    assert upper[1] - lower[3] == pytest.approx(0.64, abs=1e-6)
    assert islands.gap(*(box(*strip) for strip in (lower, upper))) == pytest.approx(0.64, abs=1e-6)


def test_folded_island_under_one_record_name(root, rules):
    pairs_only(root, '[["X2", "X4"]]')
    gds, placement = write(draw_folded(rules, "lower", 3.0), root)
    data = json.loads(placement.read_text())
    for entry in data["devices"]:
        if entry["island"] == "P4b":
            entry["island"] = "P4a"
    placement.write_text(json.dumps(data))
    report = islands.check("RING4", gds, placement, rules, root=root)
    assert report.faults == ["island P4a of the record is drawn as 2 separate islands (XP4; XP4)"]
    assert {"P4a/1", "P4a/2"} <= {island.name for island in report.islands}


def test_folded_strip_bridged_to_another_group(root, rules):
    cell = draw_folded(rules, "upper", 3.0)
    a, b = cell.islands["P2"].box, cell.islands["P4b"].box
    cell.rect("diff", a[2] - 0.1, a[1], b[0] + 0.1, a[1] + 0.2)
    report = run(cell, root, rules)
    assert "island P2+P4b holds devices of groups G2 and G4" in report.faults
    assert "islands P2 and P4b of the record share one drawn island" in report.faults


def box(x0, y0, x1, y1):
    return [gdstk.rectangle((x0, y0), (x1, y1))]


@pytest.mark.parametrize("first, second, expected", [
    (box(0, 0, 1, 1), box(4, 5, 6, 6), 5.0),
    (box(0, 0, 1, 1), box(1.5, -2, 2, 3), 0.5),
    (box(0, 0, 1, 1), box(1, 1, 2, 2), 0.0),
    (box(0, 1, 3, 2), box(1, 0, 2, 3), 0.0),
    (box(0, 0, 3, 3), box(1, 1, 2, 2), 0.0),
], ids=["diagonal", "side", "corner", "crossing", "nested"])
def test_gap_in_both_orders(first, second, expected):
    assert islands.gap(first, second) == pytest.approx(expected)
    assert islands.gap(second, first) == pytest.approx(expected)


def test_gap_takes_the_nearer_of_two_shapes():
    near, far = box(3, 0, 4, 1), box(-5, 0, -4, 1)
    assert islands.gap(box(0, 0, 1, 1), near + far) == pytest.approx(2.0)
    assert islands.gap(box(0, 0, 1, 1), far + near) == pytest.approx(2.0)


# record and drawing

def test_missing_record(root, rules):
    gds, placement = write(draw(rules), root)
    placement.unlink()
    with pytest.raises(islands.IslandError, match="RING4.placement.json: No such file"):
        islands.check("RING4", gds, placement, rules, root=root)


def test_garbled_record(root, rules):
    gds, placement = write(draw(rules), root)
    placement.write_text('{"cell": "RING4", "devices": [')
    with pytest.raises(islands.IslandError, match="not a placement record"):
        islands.check("RING4", gds, placement, rules, root=root)


def test_missing_gds(root, rules):
    gds, placement = write(draw(rules), root)
    gds.unlink()
    with pytest.raises(islands.IslandError, match="RING4.gds: cannot read GDS"):
        islands.check("RING4", gds, placement, rules, root=root)


def test_gds_of_another_cell(root, rules):
    gds, placement = write(draw(rules), root)
    library = gdstk.Library()
    library.add(gdstk.Cell("OTHER"))
    library.write_gds(str(gds))
    with pytest.raises(islands.IslandError, match="no cell RING4"):
        islands.check("RING4", gds, placement, rules, root=root)


def test_gate_count_differs_from_schematic(root, rules):
    edit(root, "RING4.spice", "m=2", "m=3")
    with pytest.raises(islands.IslandError, match="15 gates are drawn and the schematic has 16 device fingers"):
        run(draw(rules), root, rules)


def test_gate_no_device_claims(root, rules):
    cell = draw(rules)
    cell.rect("diff", 13.0, N_BOTTOM, 14.0, N_BOTTOM + 0.42)
    cell.rect("poly", 13.3, N_BOTTOM - 0.13, 13.8, N_BOTTOM + 0.55)
    with pytest.raises(islands.IslandError, match=r"the drawn gate at \(13.3, 0.5, 13.8, 0.92\) is claimed by 0 devices"):
        run(cell, root, rules)


def test_gate_two_devices_claim(root, rules):
    gds, placement = write(draw(rules), root)
    data = json.loads(placement.read_text())
    entries = {entry["name"]: entry for entry in data["devices"]}
    entries["XC3"]["gate"] = entries["XN3"]["gate"]
    placement.write_text(json.dumps(data))
    with pytest.raises(islands.IslandError, match="is claimed by 2 devices"):
        islands.check("RING4", gds, placement, rules, root=root)


def test_unknown_device_in_record(root, rules):
    gds, placement = write(draw(rules), root)
    placement.write_text(placement.read_text().replace('"XC3"', '"XC9"'))
    with pytest.raises(islands.IslandError, match="recorded device XC9 is not in the schematic"):
        islands.check("RING4", gds, placement, rules, root=root)


def test_island_under_both_implants(root, rules):
    cell = draw(rules)
    cell.rect("psdm", *cell.islands["N1"].box)
    with pytest.raises(islands.IslandError, match="island N1 lies under both nsdm and psdm$"):
        run(cell, root, rules)


def test_island_under_no_implant(root, rules):
    with pytest.raises(islands.IslandError, match="island N1 lies under neither nsdm nor psdm"):
        run(draw(rules, implants=False), root, rules)


def test_nfet_on_a_p_island(root, rules):
    cell = draw(rules, implants=False)
    for island in cell.islands.values():
        cell.rect("psdm" if island.kind == "p" or island.name == "N1" else "nsdm", *island.box)
    with pytest.raises(islands.IslandError, match="RING4: XN1 is an nfet on p island N1; XC1 is an nfet on p island N1$"):
        run(cell, root, rules)


# groups and storage nodes

def test_device_in_no_group(root, rules):
    edit(root, "cell.toml", 'G3 = ["XP3", "XN3", "XC3"]', 'G3 = ["XP3", "XN3"]')
    with pytest.raises(islands.IslandError, match="RING4: XC3 is in no group$"):
        run(draw(rules), root, rules)


def test_unknown_device_in_group(root, rules):
    edit(root, "cell.toml", 'G3 = ["XP3", "XN3", "XC3"]', 'G3 = ["XP3", "XN3", "XC3", "XC9"]')
    with pytest.raises(islands.IslandError, match="RING4: group G3 names XC9, which is no device of RING4$"):
        run(draw(rules), root, rules)


def test_group_without_device(root, rules):
    edit(root, "cell.toml", "\n[strike.storage]", 'G5 = ["XZ1", "XZ2"]\n\n[strike.storage]')
    with pytest.raises(islands.IslandError, match="group G5 holds no device of RING4"):
        run(draw(rules), root, rules)


def test_empty_group(root, rules):
    edit(root, "cell.toml", "\n[strike.storage]", "G5 = []\n\n[strike.storage]")
    with pytest.raises(islands.IslandError, match="group G5 is not a list of device names"):
        run(draw(rules), root, rules)


def test_storage_node_touching_two_groups(root, rules):
    edit(root, "cell.toml", '"XC2", ', "")
    edit(root, "cell.toml", 'G1 = ["XP1", "XN1", "XC1"]', 'G1 = ["XP1", "XN1", "XC1", "XC2"]')
    with pytest.raises(islands.IslandError, match="RING4: storage node X2 touches devices of groups G1 and G2$"):
        run(draw(rules), root, rules)


def test_storage_node_on_no_device(root, rules):
    path = root / "cells" / "RING4" / "cell.toml"
    path.write_text(path.read_text().replace('"X1"', '"X9"').replace("X1 = ", "X9 = ")
                    .replace("[strike.enables.X1]", "[strike.enables.X9]"))
    with pytest.raises(islands.IslandError, match="storage node X9 is the drain or source of no device"):
        run(draw(rules), root, rules)


def test_schematic_device_line_not_understood(root, rules):
    edit(root, "RING4.spice", "XC3 X3 A VGND VNB", "XC3 X3 A VGND")
    with pytest.raises(islands.IslandError, match="XC3 is not drain, gate, source, body and model"):
        run(draw(rules), root, rules)


# cell description

def test_cell_without_groups(root, rules):
    path = root / "cells" / "RING4" / "cell.toml"
    text = path.read_text()
    path.write_text(text[:text.index("[groups]")] + text[text.index("[strike.storage]"):])
    with pytest.raises(islands.IslandError, match=r"RING4 has no \[groups\]"):
        run(draw(rules), root, rules)


def test_cell_without_strike(root, rules):
    path = root / "cells" / "RING4" / "cell.toml"
    text = path.read_text()
    path.write_text(text[:text.index("[strike.storage]")])
    with pytest.raises(islands.IslandError, match=r"RING4 has no \[strike\] pairs"):
        run(draw(rules), root, rules)


def test_cell_without_pairs(root, rules):
    pairs_only(root, "[]")
    with pytest.raises(islands.IslandError, match="RING4 lists no sensitive pairs"):
        run(draw(rules), root, rules)


def test_garbled_cell_description(root, rules):
    (root / "cells" / "RING4" / "cell.toml").write_text("[groups\nG1 = 1\n")
    with pytest.raises(islands.IslandError, match="cell.toml"):
        run(draw(rules), root, rules)


# command line

def test_command_line_passes(root, rules, capsys):
    write(draw(rules), root)
    assert islands.main(["RING4", "--root", str(root)]) == 0
    report = (root / "build" / "reports" / "RING4.islands.txt").read_text()
    assert report.startswith("cell RING4\n") and report.endswith("verdict: pass\n")
    assert "RING4: 8 islands, least pair" in capsys.readouterr().out


def test_command_line_options(root, rules, tmp_path):
    gds, placement = write(draw(rules), root)
    moved = tmp_path / "elsewhere"
    moved.mkdir()
    gds, placement = gds.rename(moved / "a.gds"), placement.rename(moved / "a.json")
    out = moved / "reports" / "a.txt"
    assert islands.main(["RING4", "--root", str(root), "--gds", str(gds), "--record", str(placement),
                         "--report", str(out)]) == 0
    assert out.read_text().endswith("verdict: pass\n")


def test_command_line_fails_on_a_close_pair(root, rules, capsys):
    pairs_only(root, '[["X1", "X3"]]')
    write(draw(rules, limit_places(rules, 1.0)), root)
    assert islands.main(["RING4", "--root", str(root)]) == 1
    assert "X1n-X3n while Q=1 is 1.000 um apart on islands N1 and N3" in capsys.readouterr().err
    report = (root / "build" / "reports" / "RING4.islands.txt").read_text()
    assert "fault: X1n-X3n while Q=1 is 1.000 um apart" in report and report.endswith("verdict: fail\n")


def test_command_line_fails_on_a_bad_record(root, rules, capsys):
    _, placement = write(draw(rules), root)
    placement.write_text("[]")
    assert islands.main(["RING4", "--root", str(root)]) == 1
    assert "not the placement record of RING4" in capsys.readouterr().err
    assert (root / "build" / "reports" / "RING4.islands.txt").read_text().endswith("verdict: fail\n")


def test_no_grouped_cell_is_drawn_yet(root, capsys):
    plain = root / "cells" / "PLAIN"
    plain.mkdir()
    (plain / "cell.toml").write_text('[pins.A]\ndirection = "input"\n')
    (plain / "PLAIN.spice").write_text(".subckt PLAIN A VGND VNB VPB VPWR\n.ends PLAIN\n")
    (plain / "layout.py").write_text("")
    assert islands.main(["--root", str(root)]) == 0
    assert "no cell with [groups] has a layout yet" in capsys.readouterr().out


def test_grouped_cell_with_a_layout_but_no_gds(root, capsys):
    (root / "cells" / "RING4" / "layout.py").write_text("")
    assert islands.main(["--root", str(root)]) == 1
    assert "RING4.gds: cannot read GDS" in capsys.readouterr().err


def test_grouped_cell_with_a_layout_is_checked(root, rules, capsys):
    (root / "cells" / "RING4" / "layout.py").write_text("")
    write(draw(rules), root)
    assert islands.main(["--root", str(root)]) == 0
    assert "RING4: 8 islands" in capsys.readouterr().out


def test_garbled_description_of_a_drawn_cell(root, capsys):
    (root / "cells" / "RING4" / "layout.py").write_text("")
    (root / "cells" / "RING4" / "cell.toml").write_text("[groups\n")
    assert islands.main(["--root", str(root)]) == 1
    assert "cell.toml" in capsys.readouterr().err


def test_file_options_name_one_cell(root):
    with pytest.raises(SystemExit):
        islands.main(["RING4", "OTHER", "--root", str(root), "--gds", "a.gds"])


def test_drawn_cell_without_a_description(root, capsys):
    (root / "cells" / "BARE").mkdir()
    (root / "cells" / "BARE" / "layout.py").write_text("")
    assert islands.main(["--root", str(root)]) == 1
    assert "BARE/cell.toml: No such file or directory" in capsys.readouterr().err


def test_command_line_with_a_missing_rule_table(root, capsys):
    assert islands.main(["RING4", "--root", str(root), "--rules", str(root / "rules.toml")]) == 1
    assert "rules.toml: No such file or directory" in capsys.readouterr().err
