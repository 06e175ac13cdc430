import importlib.util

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
