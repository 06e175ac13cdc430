import importlib.util

import gdstk
import pytest

from unflipped_rows import build, rules as rule_table
from unflipped_rows.layout import template
from helpers import CASES

spec = importlib.util.spec_from_file_location("mutations", CASES / "template" / "mutations.py")
mutations = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mutations)


@pytest.fixture(scope="module")
def rules():
    return rule_table.load()


def drawn(cell, tmp_path):
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    return template.read_cell(path, cell.name)


@pytest.mark.parametrize("name", ["INV_1", "TAP", "FILL_1"])
def test_library_cells_keep_the_template(name, rules, tmp_path):
    cell = build.load_layout(name).build(rules)
    assert template.faults(drawn(cell, tmp_path), rules) == []


@pytest.mark.parametrize("mutation, expected", [
    ("fractional_width", "whole number of 0.46 um sites"),
    ("pin_off_grid", "off the pin grid"),
    ("thin_rail", "met1 rails"),
    ("high_nwell", "nwell edge at y = 2.25"),
    ("high_implant", "nsdm edge"),
])
def test_template_faults(mutation, expected, rules, tmp_path):
    cell = getattr(mutations, mutation)(build.load_layout("INV_1").build(rules))
    found = template.faults(drawn(cell, tmp_path), rules)
    assert any(expected in fault for fault in found), found


@pytest.mark.parametrize("mutation, expected", [
    ("tap_open_middle", "no nsdm across the cell below y = 1.91"),
    ("tap_inverted", "no psdm across the cell above y = 1.91"),
    ("tap_island_near_edge", "psdm edge at y = [1.535], within implant.spacing"),
])
def test_tap_implant_faults(mutation, expected, rules, tmp_path):
    cell = getattr(mutations, mutation)(build.load_layout("TAP").build(rules))
    found = template.faults(drawn(cell, tmp_path), rules)
    assert any(expected in fault for fault in found), found


def test_tap_island_at_the_implant_spacing_passes(rules, tmp_path):
    cell = build.load_layout("TAP").build(rules)
    edge = rules.implant_edge
    cell = mutations._replace(cell, lambda s: s.layer == "psdm" and s.box[3] < edge - 0.1,
                              lambda b: (b[0], b[1], b[2], edge - 0.38))
    cell = mutations._replace(cell, lambda s: s.layer == "nsdm" and s.box[3] == edge,
                              lambda b: (b[0], edge - 0.38, b[2], b[3]))
    assert template.faults(drawn(cell, tmp_path), rules) == []


def drawn_finely(cell, tmp_path):
    # A 0.1 nm database unit, so that offsets under the template's tolerance survive the GDS.
    library = gdstk.Library("unflipped_rows", unit=1e-6, precision=1e-10)
    library.add(cell.gds_cell())
    path = tmp_path / f"{cell.name}.gds"
    library.write_gds(str(path))
    return template.read_cell(path, cell.name)


@pytest.mark.parametrize("offset, shown", [(0.002, "1.912"), (-0.002, "1.908"), (0.0006, "1.9106")])
def test_nwell_edge_past_the_tolerance(offset, shown, rules, tmp_path):
    cell = mutations.nudged_nwell(build.load_layout("INV_1").build(rules), offset)
    assert template.faults(drawn_finely(cell, tmp_path), rules) == [f"INV_1: nwell edge at y = {shown}, not 1.91"]


@pytest.mark.parametrize("offset", [0.0004, -0.0004])
def test_nwell_edge_within_the_tolerance_passes(offset, rules, tmp_path):
    cell = mutations.nudged_nwell(build.load_layout("INV_1").build(rules), offset)
    drawn_cell = drawn_finely(cell, tmp_path)
    nwell = rules.layer("nwell")
    bottom = drawn_cell.get_polygons(layer=nwell[0], datatype=nwell[1])[0].bounding_box()[0][1]
    assert bottom == pytest.approx(rules.nwell_edge + offset, abs=1e-9)
    assert template.faults(drawn_cell, rules) == []


def test_cell_without_nwell(rules, tmp_path):
    cell = mutations.no_nwell(build.load_layout("INV_1").build(rules))
    found = template.faults(drawn(cell, tmp_path), rules)
    assert "INV_1: no nwell; the template has one from y = 1.91" in found, found


def test_cell_without_boundary(rules, tmp_path):
    cell = mutations.no_boundary(build.load_layout("INV_1").build(rules))
    assert template.faults(drawn(cell, tmp_path), rules) == ["INV_1 has 0 boundary rectangles, not one"]
    with pytest.raises(template.TemplateError, match="^INV_1 has 0 boundary rectangles, not one$"):
        template.check(tmp_path / "INV_1.gds", "INV_1", rules)


def test_boundary_that_is_not_a_rectangle(rules, tmp_path):
    cell = mutations.no_boundary(build.load_layout("INV_1").build(rules))
    gds_cell = cell.gds_cell()
    layer, datatype = rules.layer("prboundary")
    notch = [(0, 0), (cell.width, 0), (cell.width, 2.04), (0.92, 2.04), (0.92, cell.height), (0, cell.height)]
    gds_cell.add(gdstk.Polygon(notch, layer=layer, datatype=datatype))
    library = gdstk.Library("unflipped_rows", unit=1e-6, precision=1e-9)
    library.add(gds_cell)
    library.write_gds(str(tmp_path / "INV_1.gds"))
    found = template.faults(template.read_cell(tmp_path / "INV_1.gds", "INV_1"), rules)
    assert found == ["INV_1: the boundary is not a rectangle"]


def test_check_raises_on_a_fault(rules, tmp_path):
    cell = mutations.thin_rail(build.load_layout("INV_1").build(rules))
    path = tmp_path / "INV_1.gds"
    cell.write_gds(path)
    with pytest.raises(template.TemplateError, match="met1 rails"):
        template.check(path, "INV_1", rules)


def test_missing_gds(rules, tmp_path):
    with pytest.raises(template.TemplateError):
        template.check(tmp_path / "INV_1.gds", "INV_1", rules)


def test_gds_without_the_cell(rules, tmp_path):
    cell = build.load_layout("FILL_1").build(rules)
    path = tmp_path / "FILL_1.gds"
    cell.write_gds(path)
    with pytest.raises(template.TemplateError, match="no cell INV_1"):
        template.check(path, "INV_1", rules)


def test_island_too_close_to_the_well(rules):
    from unflipped_rows.layout.cell import Cell, Contact, Gate
    cell = Cell("TEST", 4, rules)
    cell.template()
    with pytest.raises(ValueError, match="n-well"):
        cell.island("N0", "n", 0.135, rules.nwell_edge - 0.5, 0.42,
                    [Contact("VGND"), Gate("XMN", "A", 0.15), Contact("Y")])


@pytest.mark.parametrize("channel, gate", [("x", (0.5, 0.42)), ("y", (0.42, 0.5))])
def test_gate_lies_across_its_channel(rules, channel, gate):
    from unflipped_rows.layout.cell import Cell, Contact, Gate
    cell = Cell("TEST", 4, rules)
    cell.template()
    island = cell.island("N0", "n", 0.3, 0.3, 0.42, [Contact("VGND"), Gate("XMN", "A", 0.5), Contact("Y")],
                         channel=channel)
    x0, y0, x1, y1 = cell.device("XMN").gate
    assert (round(x1 - x0, 4), round(y1 - y0, 4)) == gate
    # contacts, gate and contacts follow one another along the channel
    along = 0 if channel == "x" else 1
    assert island.box[2 + along] - island.box[along] == pytest.approx(
        2 * (rules["licon.enclosure.diff"] + rules["licon.size"] + rules["licon.spacing.gate"]) + 0.5)


def test_gate_end_cap_too_close_to_a_side(rules):
    from unflipped_rows.layout.cell import Cell, Contact, Gate
    cell = Cell("TEST", 4, rules)
    cell.template()
    cell.island("N0", "n", rules.diff_margin, 0.3, 0.42, [Contact("VGND"), Gate("XMN", "A", 0.5), Contact("Y")],
                channel="y")
    with pytest.raises(ValueError, match="poly .* closer than 0.105 to a side"):
        cell.gate_poly("XMN")
