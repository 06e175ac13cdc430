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


def _pin_body(text, pin):
    start = text.index(f"  PIN {pin}\n")
    return text[start:text.index(f"  END {pin}\n", start)]


@pytest.mark.parametrize("name", ["INV_1", "TAP", "FILL_1"])
def test_supply_pins_are_their_met1_rails(rules, name):
    cell = build.load_layout(name).build(rules)
    text = lef.cell_lef(cell, ROOT / "cells" / name / f"{name}.spice")
    for pin in ("VPWR", "VGND"):
        body = _pin_body(text, pin)
        assert "SHAPE ABUTMENT ;" in body and "LAYER met1 ;" in body and "LAYER li1" not in body, body
    obstruction = text[text.index("  OBS"):]
    assert f"RECT 0 -0.085 {cell.width:g} 0.085 ;" in obstruction


def test_supply_met2_goes_under_obstruction(rules):
    cell = build.load_layout("INV_1").build(rules)
    cell.rect("met2", 0.2, 2.0, 0.34, 3.0, "VPWR")
    text = lef.cell_lef(cell, ROOT / "cells" / "INV_1" / "INV_1.spice")
    assert "LAYER met2" not in _pin_body(text, "VPWR")
    obstruction = text[text.index("  OBS"):]
    assert "LAYER met2 ;" in obstruction and "RECT 0.2 2 0.34 3 ;" in obstruction


def test_signal_met2_goes_under_obstruction(rules):
    cell = build.load_layout("INV_1").build(rules)
    cell.rect("met2", 0.2, 2.0, 0.34, 3.0, "A")
    text = lef.cell_lef(cell, ROOT / "cells" / "INV_1" / "INV_1.spice")
    assert "LAYER met2" not in _pin_body(text, "A") and "LAYER li1 ;" in _pin_body(text, "A")
    obstruction = text[text.index("  OBS"):]
    assert "LAYER met2 ;" in obstruction and "RECT 0.2 2 0.34 3 ;" in obstruction


def test_no_pin_of_the_library_carries_met2(rules):
    for name in build.cell_names():
        cell = build.load_layout(name).build(rules)
        text = lef.cell_lef(cell, ROOT / "cells" / name / f"{name}.spice")
        pins = text[:text.index("  OBS")] if "  OBS" in text else text
        assert "LAYER met2" not in pins, name


def test_clock_pin_keeps_its_li1(rules):
    cell = build.load_layout("DLRTP_DICE").build(rules)
    text = lef.cell_lef(cell, ROOT / "cells" / "DLRTP_DICE" / "DLRTP_DICE.spice")
    body = _pin_body(text, "GATE")
    assert "USE CLOCK ;" in body and "LAYER li1 ;" in body and "ANTENNAGATEAREA" in body


def test_no_rectangle_inside_another(rules):
    cell = build.load_layout("INV_1").build(rules)
    pins, obstructions = lef.pins_and_obstructions(cell, lef.subckt_ports(ROOT / "cells" / "INV_1" / "INV_1.spice", "INV_1"))
    groups = [boxes for pin in pins for _, boxes in pin["layers"]] + [boxes for _, boxes in obstructions]
    for boxes in groups:
        for a in boxes:
            assert not any(b != a and b[0] <= a[0] and b[1] <= a[1] and b[2] >= a[2] and b[3] >= a[3] for b in boxes), a


@pytest.mark.parametrize("boxes, kept", [
    ([(0, 0, 2, 2), (0.5, 0.5, 1, 1)], [(0, 0, 2, 2)]),
    ([(0.5, 0.5, 1, 1), (0, 0, 2, 2)], [(0, 0, 2, 2)]),
    ([(0, 0, 1, 1), (0, 0, 1, 1)], [(0, 0, 1, 1)]),
    ([(0, 0, 1, 2), (0.5, 0, 1.5, 2)], [(0, 0, 1, 2), (0.5, 0, 1.5, 2)]),
])
def test_outermost_boxes(boxes, kept):
    assert lef._outermost(boxes) == kept
