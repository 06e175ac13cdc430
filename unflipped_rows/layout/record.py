"""Placement records: which drawn gate is which schematic device, and on which island."""

import json
import pathlib
import re

import gdstk

TOLERANCE = 0.0005
FIELDS = {"name": str, "model": str, "island": str, "gate": list, "width": float, "length": float, "channel": str,
          "finger": int}
CHANNELS = ("x", "y")


class RecordError(ValueError):
    pass


def write(cell, path):
    pathlib.Path(path).write_text(json.dumps(cell.record(), indent=1) + "\n")


def read(path, name):
    path = pathlib.Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not a placement record ({error})") from None
    if not isinstance(data, dict) or data.get("cell") != name:
        raise RecordError(f"{path}: not the placement record of {name}")
    devices = data.get("devices")
    if not isinstance(devices, list):
        raise RecordError(f"{path}: no device list")
    names = set()
    for index, device in enumerate(devices):
        if not isinstance(device, dict):
            raise RecordError(f"{path}: device {index} is not a record")
        for key, kind in FIELDS.items():
            value = device.get(key)
            if kind is float:
                ok = isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0
            elif kind is list:
                ok = (isinstance(value, list) and len(value) == 4
                      and all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)
                      and value[0] < value[2] and value[1] < value[3])
            elif key == "channel":
                ok = value in CHANNELS
            elif kind is int:
                ok = isinstance(value, int) and not isinstance(value, bool) and value >= 1
            else:
                ok = isinstance(value, str) and value != ""
            if not ok:
                raise RecordError(f"{path}: device {index} has a garbled {key!r}: {value!r}")
        key = (device["name"], device["finger"])
        if key in names:
            raise RecordError(f"{path}: device {device['name']} finger {device['finger']} is recorded twice")
        names.add(key)
    return devices


def schematic_devices(path, name):
    """{device name: model} of one .subckt in a hand-written schematic."""
    return {device: model for device, (model, _) in schematic_fingers(path, name).items()}


def subckt_devices(path, name):
    """(words, positional words, settings) of every device line of one .subckt in a hand-written schematic."""
    text = re.sub(r"\n\+", " ", pathlib.Path(path).read_text())
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "XxMm":
            positional = [word for word in words if "=" not in word]
            settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
            yield words, positional, settings


def schematic_fingers(path, name):
    """{device name: (model, m)} of one .subckt in a hand-written schematic; m is 1 unless the line sets it."""
    found = {}
    for words, positional, settings in subckt_devices(path, name):
        try:
            fingers = int(settings.get("m", "1"))
        except ValueError:
            raise RecordError(f"{path}: {words[0]} has m={settings['m']!r}, not a count") from None
        if fingers < 1:
            raise RecordError(f"{path}: {words[0]} has m={fingers}")
        found[words[0]] = (positional[-1], fingers)
    return found


def schematic_terminals(path, name):
    """{device name: (drain, gate, source)} of the MOS devices of one .subckt."""
    found = {}
    for words, positional, _ in subckt_devices(path, name):
        if len(positional) != 6:
            raise RecordError(f"{path}: {words[0]} is not drain, gate, source, body and model")
        found[words[0]] = tuple(positional[1:4])
    return found


def drawn_gates(gds_cell, rules):
    """Bounding boxes of every poly-over-diffusion region of the cell."""
    poly = gds_cell.get_polygons(layer=rules.layer("poly")[0], datatype=rules.layer("poly")[1])
    diff = gds_cell.get_polygons(layer=rules.layer("diff")[0], datatype=rules.layer("diff")[1])
    gates = []
    for polygon in gdstk.boolean(poly, diff, "and", precision=1e-4):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        gates.append((x0, y0, x1, y1))
    return gates


def check(devices, gds_cell, rules, schematic, name):
    """Hold a record to the gates drawn in the GDS and to the schematic's devices and their fingers."""
    faults = []
    wanted = schematic_fingers(schematic, name)
    recorded = {}
    for device in devices:
        recorded.setdefault(device["name"], []).append(device)
    for device in sorted(set(wanted) - set(recorded)):
        faults.append(f"schematic device {device} is missing from the record")
    for device in sorted(set(recorded) - set(wanted)):
        faults.append(f"recorded device {device} is not in the schematic")
    for device_name, entries in recorded.items():
        if device_name not in wanted:
            continue
        model, fingers = wanted[device_name]
        if sorted(entry["finger"] for entry in entries) != list(range(1, fingers + 1)):
            faults.append(f"{device_name} has fingers {sorted(entry['finger'] for entry in entries)} in the record "
                          f"and m={fingers} in the schematic")
        for entry in entries:
            if entry["model"] != model:
                faults.append(f"{device_name} is {entry['model']} in the record and {model} in the schematic")
    gates = drawn_gates(gds_cell, rules)
    claimed = [0] * len(gates)
    for device in devices:
        hits = [index for index, gate in enumerate(gates)
                if all(abs(a - b) < TOLERANCE for a, b in zip(gate, device["gate"]))]
        if not hits:
            faults.append(f"{device['name']}'s gate {device['gate']} is not a drawn gate")
        for index in hits:
            claimed[index] += 1
        x0, y0, x1, y1 = device["gate"]
        length, width = (x1 - x0, y1 - y0) if device["channel"] == "x" else (y1 - y0, x1 - x0)
        if abs(length - device["length"]) > TOLERANCE or abs(width - device["width"]) > TOLERANCE:
            faults.append(f"{device['name']}'s gate {device['gate']} is not {device['width']} wide and {device['length']} "
                          f"long with its channel along {device['channel']}")
    for gate, count in zip(gates, claimed):
        if count != 1:
            faults.append(f"the drawn gate at {tuple(round(v, 3) for v in gate)} is claimed by {count} devices")
    expected = sum(fingers for _, fingers in wanted.values())
    if len(gates) != expected:
        faults.append(f"{len(gates)} gates are drawn and the schematic has {expected} device fingers")
    if faults:
        raise RecordError(f"{name}: " + "; ".join(faults))
