"""What the characteriser needs to know of a cell: pins, functions and arcs."""

import dataclasses
import pathlib
import tomllib

from unflipped_rows.characterise import function
from unflipped_rows.layout import record
from unflipped_rows.views.lef import subckt_ports

ROOT = pathlib.Path(__file__).resolve().parents[2]
SUPPLIES = {"VPWR": "power", "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}
LATCH_KEYS = ("enable", "data_in", "clear")
LATCH_STATES = ("IQ", "IQN")
NODE_ROLES = ("storage", "storage stack", "enable", "data")


class CellError(ValueError):
    pass


@dataclasses.dataclass
class Arc:
    pin: str
    related: str
    sense: str
    sides: list


@dataclasses.dataclass
class Strike:
    storage: dict
    enables: dict
    nodes: dict
    pairs: dict

    def kind(self, node, value):
        """The diffusion of node that collects a flipping charge while Q is value: n when the node is high."""
        level = self.storage[node] if value else 1 - self.storage[node]
        return "n" if level else "p"


@dataclasses.dataclass
class CellModel:
    name: str
    ports: list
    inputs: list
    outputs: dict
    arcs: list
    physical: bool
    latch: dict = None
    groups: dict = None
    strike: Strike = None

    @property
    def sequential(self):
        return self.latch is not None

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
    unknown = sorted(set(data) - {"physical", "pins", "latch", "groups", "strike"})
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
    # TAP ties the wells, so every logic cell brings them out as ports
    wells = [port for port in ("VPB", "VNB") if port not in ports]
    if wells:
        raise CellError(f"{path}: logic cell {name} has no {' or '.join(wells)} port, and no cell ties its own wells")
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
    latch = _latch(path, data.get("latch"), inputs)
    groups = _groups(path, data.get("groups"))
    strike = _strike(path, data.get("strike"))
    states = set(LATCH_STATES) if latch else set()
    arcs = []
    for pin, (text, tree) in outputs.items():
        strangers = function.pins(tree) - set(inputs) - states
        if strangers:
            raise CellError(f"{path}: {pin} = {text} names {sorted(strangers)}, which are no inputs")
        if latch:
            continue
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
    return CellModel(name, ports, inputs, outputs, arcs, False, latch, groups, strike)


def _latch(path, table, inputs):
    if table is None:
        return None
    if not isinstance(table, dict) or set(table) != set(LATCH_KEYS):
        raise CellError(f"{path}: [latch] must give exactly {', '.join(LATCH_KEYS)}")
    for key, text in table.items():
        if not isinstance(text, str):
            raise CellError(f"{path}: latch {key} is not a function")
        try:
            tree = function.parse(text)
        except function.FunctionError as error:
            raise CellError(f"{path}: latch {key}: {error}") from None
        strangers = function.pins(tree) - set(inputs)
        if strangers:
            raise CellError(f"{path}: latch {key} = {text} names {sorted(strangers)}, which are no inputs")
    return dict(table)


def _groups(path, table):
    if table is None:
        return None
    if not isinstance(table, dict) or not table:
        raise CellError(f"{path}: [groups] is empty")
    owner = {}
    for group, devices in table.items():
        if not isinstance(devices, list) or not devices or not all(isinstance(d, str) and d for d in devices):
            raise CellError(f"{path}: group {group} is not a list of device names")
        for device in devices:
            if device in owner:
                raise CellError(f"{path}: device {device} is in groups {owner[device]} and {group}")
            owner[device] = group
    return {group: list(devices) for group, devices in table.items()}


def _strike(path, table):
    if table is None:
        return None
    if not isinstance(table, dict) or set(table) != {"storage", "enables", "nodes", "pairs"}:
        raise CellError(f"{path}: [strike] must give storage, enables, nodes and pairs")
    storage, enables, nodes = table["storage"], table["enables"], table["nodes"]
    if not isinstance(storage, dict) or len(storage) < 2 or not all(level in (0, 1) and not isinstance(level, bool)
                                                                     for level in storage.values()):
        raise CellError(f"{path}: strike.storage must give each storage node a level of 0 or 1")
    if not isinstance(nodes, dict) or not nodes:
        raise CellError(f"{path}: strike.nodes is empty")
    for node, role in nodes.items():
        if role not in NODE_ROLES:
            raise CellError(f"{path}: strike node {node} has role {role!r}, not one of {', '.join(NODE_ROLES)}")
    missing = [node for node in storage if nodes.get(node) != "storage"]
    if missing:
        raise CellError(f"{path}: storage nodes {missing} are not listed as storage in strike.nodes")
    if not isinstance(enables, dict) or not enables or not set(enables) <= set(storage):
        raise CellError(f"{path}: strike.enables must give the enables of the written storage nodes and no other")
    for node, levels in enables.items():
        if (not isinstance(levels, dict) or not levels
                or not all(level in (0, 1) and not isinstance(level, bool) for level in levels.values())):
            raise CellError(f"{path}: strike.enables.{node} must give each enable's level while writing, 0 or 1")
        strangers = [enable for enable in levels if nodes.get(enable) != "enable"]
        if strangers:
            raise CellError(f"{path}: enables {strangers} of {node} are not listed as enable in strike.nodes")
    return Strike(dict(storage), {node: dict(levels) for node, levels in enables.items()}, dict(nodes),
                  _pairs(path, table["pairs"], storage))


def _pairs(path, table, storage):
    """{Q: [(node, node)]} of the storage node pairs that flip the cell when struck together while Q holds."""
    if not isinstance(table, dict) or set(table) != {"q1", "q0"}:
        raise CellError(f"{path}: strike.pairs must give q1 and q0")
    found = {}
    for key, value in (("q1", 1), ("q0", 0)):
        pairs = table[key]
        if not isinstance(pairs, list):
            raise CellError(f"{path}: strike.pairs.{key} is not a list of pairs")
        seen = set()
        for pair in pairs:
            if (not isinstance(pair, list) or len(pair) != 2 or pair[0] == pair[1]
                    or not all(node in storage for node in pair)):
                raise CellError(f"{path}: strike.pairs.{key} holds {pair!r}, not two storage nodes")
            if frozenset(pair) in seen:
                raise CellError(f"{path}: strike.pairs.{key} lists {pair} twice")
            seen.add(frozenset(pair))
        found[value] = [tuple(pair) for pair in pairs]
    return found


def schematic_nets(path, name):
    """{net: set of diffusion kinds ('n', 'p')} of every net of one .subckt, ports included, from its MOS devices."""
    nets = {port: set() for port in subckt_ports(path, name)}
    for words, positional, _ in record.subckt_devices(path, name):
        model = positional[-1]
        if len(positional) != 6 or not ("nfet" in model or "pfet" in model):
            raise CellError(f"{path}: device line not understood: {' '.join(words)!r}")
        drain, gate, source = positional[1:4]
        kind = "n" if "nfet" in model else "p"
        for net in (drain, source):
            nets.setdefault(net, set()).add(kind)
        nets.setdefault(gate, set())
    return nets
