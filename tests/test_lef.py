import pytest

from unflipped_rows import build, rules as rule_table
from unflipped_rows.views import lef
from helpers import ROOT


@pytest.fixture(scope="module")
def rules():
    return rule_table.load()


def test_antenna_areas_are_drawn_gate_and_drain_areas(rules):
    cell = build.load_layout("INV_1").build(rules)
    gate, diffusion = lef.antenna_areas(cell)
    nfet, pfet = rules.devices["nfet"], rules.devices["pfet"]
    assert gate["A"] == pytest.approx(nfet["width"] * nfet["length"] + pfet["width"] * pfet["length"])

    # drain: gate edge to diffusion edge, by hand
    drain = (rules["licon.spacing.gate"] + rules["licon.size"] + rules["licon.enclosure.diff"])
    assert diffusion["Y"] == pytest.approx(drain * (nfet["width"] + pfet["width"]))


def test_pins_follow_the_schematic_order(rules):
    cell = build.load_layout("INV_1").build(rules)
    text = lef.cell_lef(cell, ROOT / "cells" / "INV_1" / "INV_1.spice")
    order = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert order == lef.subckt_ports(ROOT / "cells" / "INV_1" / "INV_1.spice", "INV_1")
    assert "ANTENNAGATEAREA" in text and "ANTENNADIFFAREA" in text


def test_port_without_pin(rules, tmp_path):
    cell = build.load_layout("INV_1").build(rules)
    schematic = tmp_path / "INV_1.spice"
    schematic.write_text(".subckt INV_1 A B VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(lef.ViewError, match="B"):
        lef.cell_lef(cell, schematic)


def test_schematic_without_the_subckt(rules, tmp_path):
    cell = build.load_layout("INV_1").build(rules)
    schematic = tmp_path / "INV_1.spice"
    schematic.write_text(".subckt TAP VGND VPWR\n.ends\n")
    with pytest.raises(lef.ViewError, match="no .subckt INV_1"):
        lef.cell_lef(cell, schematic)


def test_site_lef(rules):
    text = lef.site_lef(rules)
    assert f"SITE {rules.site}" in text and "SIZE 0.46 BY 4.08" in text
