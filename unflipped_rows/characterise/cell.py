"""What the characteriser needs to know of a cell: pins, functions and arcs."""

import dataclasses
import pathlib
import tomllib

from unflipped_rows.characterise import function
from unflipped_rows.views.lef import subckt_ports

ROOT = pathlib.Path(__file__).resolve().parents[2]
SUPPLIES = {"VPWR": "power", "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}


class CellError(ValueError):
    pass


@dataclasses.dataclass
class Arc:
    pin: str
    related: str
    sense: str
    sides: list


@dataclasses.dataclass
class CellModel:
    name: str
    ports: list
    inputs: list
    outputs: dict
    arcs: list
    physical: bool

    @property
    def supplies(self):
        return [port for port in self.ports if port in SUPPLIES]


def load(name, root=ROOT):
    folder = pathlib.Path(root) / "cells" / name
    path = folder / "cell.toml"
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CellError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}") from None
    ports = subckt_ports(folder / f"{name}.spice", name)
    unknown = sorted(set(data) - {"physical", "pins"})
    if unknown:
        raise CellError(f"{path}: unknown entries {unknown}")
    physical = data.get("physical", False)
    pins = data.get("pins", {})
    if physical:
        if pins:
            raise CellError(f"{path}: a physical cell has no signal pins")
        signals = [port for port in ports if port not in SUPPLIES]
        if signals:
            raise CellError(f"{path}: physical cell has signal ports {signals}")
        return CellModel(name, ports, [], {}, [], True)
    if not pins:
        raise CellError(f"{path}: no pins")
    inputs, outputs = [], {}
    for pin, entry in pins.items():
        if pin not in ports:
            raise CellError(f"{path}: pin {pin} is no port of the schematic")
        direction = entry.get("direction")
        if direction == "input":
            inputs.append(pin)
        elif direction == "output":
            text = entry.get("function")
            if not isinstance(text, str):
                raise CellError(f"{path}: output {pin} has no function")
            try:
                outputs[pin] = (text, function.parse(text))
            except function.FunctionError as error:
                raise CellError(f"{path}: output {pin}: {error}") from None
        else:
            raise CellError(f"{path}: pin {pin} has direction {direction!r}")
    missing = [port for port in ports if port not in SUPPLIES and port not in pins]
    if missing:
        raise CellError(f"{path}: ports {missing} are not described")
    arcs = []
    for pin, (text, tree) in outputs.items():
        strangers = function.pins(tree) - set(inputs)
        if strangers:
            raise CellError(f"{path}: {pin} = {text} names {sorted(strangers)}, which are no inputs")
        for related in inputs:
            states = function.sensitising_states(tree, inputs, related)
            if not states:
                continue
            senses = {sense for _, sense in states}
            if len(senses) != 1:
                raise CellError(f"{path}: {pin} is not unate in {related}; such arcs are not characterised yet")
            arcs.append(Arc(pin, related, senses.pop(), [side for side, _ in states]))
    return CellModel(name, ports, inputs, outputs, arcs, False)
