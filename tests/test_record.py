import json

import pytest

from unflipped_rows import build, rules as rule_table
from unflipped_rows.layout import record, template
from helpers import CASES, ROOT

SCHEMATIC = ROOT / "cells" / "INV_1" / "INV_1.spice"


@pytest.fixture(scope="module")
def rules():
    return rule_table.load()


@pytest.fixture
def inverter(rules, tmp_path):
    cell = build.load_layout("INV_1").build(rules)
    gds = tmp_path / "INV_1.gds"
    cell.write_gds(gds)
    path = tmp_path / "INV_1.placement.json"
    record.write(cell, path)
    return path, template.read_cell(gds, "INV_1")


def test_clean_record_matches(inverter, rules):
    path, drawn = inverter
    record.check(record.read(path, "INV_1"), drawn, rules, SCHEMATIC, "INV_1")


def test_missing_record(tmp_path):
    with pytest.raises(record.RecordError):
        record.read(tmp_path / "INV_1.placement.json", "INV_1")


@pytest.mark.parametrize("case", ["INV_1.garbled.json", "INV_1.truncated.json"])
def test_garbled_record(case):
    with pytest.raises(record.RecordError):
        record.read(CASES / "record" / case, "INV_1")


def test_record_of_another_cell(inverter):
    path, _ = inverter
    with pytest.raises(record.RecordError, match="TAP"):
        record.read(path, "TAP")


def test_device_dropped_from_record(inverter, rules):
    path, drawn = inverter
    data = json.loads(path.read_text())
    data["devices"] = [d for d in data["devices"] if d["name"] != "XMP"]
    path.write_text(json.dumps(data))
    with pytest.raises(record.RecordError, match="XMP is missing") as error:
        record.check(record.read(path, "INV_1"), drawn, rules, SCHEMATIC, "INV_1")
    assert "claimed by 0 devices" in str(error.value)


def test_device_name_garbled(inverter, rules):
    path, drawn = inverter
    data = json.loads(path.read_text())
    data["devices"][0]["name"] = "XMQ"
    path.write_text(json.dumps(data))
    with pytest.raises(record.RecordError, match="XMQ is not in the schematic"):
        record.check(record.read(path, "INV_1"), drawn, rules, SCHEMATIC, "INV_1")


def test_gate_moved_off_the_drawing(inverter, rules):
    path, drawn = inverter
    data = json.loads(path.read_text())
    data["devices"][0]["gate"][0] += 0.05
    data["devices"][0]["gate"][2] += 0.05
    path.write_text(json.dumps(data))
    with pytest.raises(record.RecordError, match="not a drawn gate"):
        record.check(record.read(path, "INV_1"), drawn, rules, SCHEMATIC, "INV_1")


def test_duplicate_device(inverter):
    path, _ = inverter
    data = json.loads(path.read_text())
    data["devices"].append(dict(data["devices"][0]))
    path.write_text(json.dumps(data))
    with pytest.raises(record.RecordError, match="twice"):
        record.read(path, "INV_1")


def test_garbled_channel(inverter):
    path, _ = inverter
    data = json.loads(path.read_text())
    data["devices"][0]["channel"] = "z"
    path.write_text(json.dumps(data))
    with pytest.raises(record.RecordError, match="garbled 'channel'"):
        record.read(path, "INV_1")


def test_channel_turned_the_wrong_way(inverter, rules):
    path, drawn = inverter
    data = json.loads(path.read_text())
    device = next(d for d in data["devices"] if d["name"] == "XMN")
    device["channel"] = "x" if device["channel"] == "y" else "y"
    path.write_text(json.dumps(data))
    with pytest.raises(record.RecordError, match="XMN's gate .* is not 0.42 wide and 0.5 long"):
        record.check(record.read(path, "INV_1"), drawn, rules, SCHEMATIC, "INV_1")


def test_fingers_of_a_doubled_device(tmp_path, rules):
    from unflipped_rows.layout.cell import Cell, Contact, Gate
    schematic = tmp_path / "TWO.spice"
    schematic.write_text(".subckt TWO A Y VGND VNB VPB VPWR\n"
                         "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 m=2\n.ends\n")
    cell = Cell("TWO", 8, rules)
    cell.template()
    cell.island("N0", "n", 0.3, 0.3, 0.42, [Contact("Y"), Gate("XMN", "A", 0.5), Contact("VGND"),
                                          Gate("XMN", "A", 0.5, finger=2), Contact("Y")])
    cell.gate_poly("XMN")
    cell.gate_poly("XMN", finger=2)
    gds = tmp_path / "TWO.gds"
    cell.write_gds(gds)
    path = tmp_path / "TWO.placement.json"
    record.write(cell, path)
    drawn = template.read_cell(gds, "TWO")
    record.check(record.read(path, "TWO"), drawn, rules, schematic, "TWO")

    # one finger short of the schematic's m
    schematic.write_text(schematic.read_text().replace("m=2", "m=3"))
    with pytest.raises(record.RecordError, match=r"XMN has fingers \[1, 2\] in the record and m=3"):
        record.check(record.read(path, "TWO"), drawn, rules, schematic, "TWO")


def test_finger_recorded_twice(inverter):
    path, _ = inverter
    data = json.loads(path.read_text())
    data["devices"].append(dict(data["devices"][0]))
    path.write_text(json.dumps(data))
    with pytest.raises(record.RecordError, match="finger 1 is recorded twice"):
        record.read(path, "INV_1")


@pytest.mark.parametrize("finger", [0, "1", 1.5, True])
def test_garbled_finger(inverter, finger):
    path, _ = inverter
    data = json.loads(path.read_text())
    data["devices"][0]["finger"] = finger
    path.write_text(json.dumps(data))
    with pytest.raises(record.RecordError, match="garbled 'finger'"):
        record.read(path, "INV_1")


def test_schematic_with_a_garbled_m(tmp_path):
    schematic = tmp_path / "TWO.spice"
    schematic.write_text(".subckt TWO A Y VGND\nXMN Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 m=two\n.ends\n")
    with pytest.raises(record.RecordError, match="m='two'"):
        record.schematic_fingers(schematic, "TWO")
