"""Island check of a hardened cell: its diffusion islands, their groups and how far apart each sensitive pair lies."""

import argparse
import dataclasses
import math
import pathlib
import sys

import gdstk

from unflipped_rows import rules as rule_table
from unflipped_rows.characterise import cell as cell_model
from unflipped_rows.layout import record, template
from unflipped_rows.views.lef import ViewError

ROOT = rule_table.ROOT
PRECISION = 1e-4
TOLERANCE = 1e-6


class IslandError(ValueError):
    pass


@dataclasses.dataclass(eq=False)
class Island:
    polygons: list
    name: str = ""
    kind: str = ""
    fingers: list = dataclasses.field(default_factory=list)
    devices: list = dataclasses.field(default_factory=list)
    groups: list = dataclasses.field(default_factory=list)
    labels: list = dataclasses.field(default_factory=list)

    @property
    def box(self):
        points = [point for polygon in self.polygons for point in polygon.points]
        return (min(p[0] for p in points), min(p[1] for p in points),
                max(p[0] for p in points), max(p[1] for p in points))


@dataclasses.dataclass
class Pair:
    value: int
    nodes: tuple
    kinds: tuple
    islands: tuple = None
    distance: float = None

    @property
    def label(self):
        return f"{self.nodes[0]}{self.kinds[0]}-{self.nodes[1]}{self.kinds[1]} while Q={self.value}"


@dataclasses.dataclass
class Report:
    cell: str
    spacing: float
    islands: list
    pairs: list
    faults: list

    @property
    def passed(self):
        return not self.faults

    @property
    def least(self):
        measured = [pair for pair in self.pairs if pair.distance is not None]
        return min(measured, key=lambda pair: pair.distance) if measured else None

    def text(self):
        lines = [f"cell {self.cell}"]
        for island in self.islands:
            lines.append(f"island {island.name}: {island.kind}, {'+'.join(island.groups) or 'no group'}")
        for pair in self.pairs:
            if pair.distance is None:
                lines.append(f"pair {pair.label}: no island")
            else:
                lines.append(f"pair {pair.label}: {pair.distance:.3f} um, islands {pair.islands[0]} and {pair.islands[1]}")
        least = self.least
        shown = f"{least.label}, {least.distance:.3f} um" if least else "none"
        lines.append(f"least pair: {shown}; pair_spacing {self.spacing:g} um")
        lines += [f"fault: {fault}" for fault in self.faults]
        lines.append(f"verdict: {'pass' if self.passed else 'fail'}")
        return "\n".join(lines) + "\n"


def _listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# geometry

def _cross(origin, a, b):
    return (a[0] - origin[0]) * (b[1] - origin[1]) - (a[1] - origin[1]) * (b[0] - origin[0])


def _point_gap(point, a, b):
    dx, dy = b[0] - a[0], b[1] - a[1]
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point[0] - a[0]) * dx + (point[1] - a[1]) * dy) / length))
    return math.hypot(point[0] - a[0] - t * dx, point[1] - a[1] - t * dy)


def _segment_gap(a, b, c, d):
    if _cross(c, d, a) * _cross(c, d, b) < 0 and _cross(a, b, c) * _cross(a, b, d) < 0:
        return 0.0
    return min(_point_gap(a, c, d), _point_gap(b, c, d), _point_gap(c, a, b), _point_gap(d, a, b))


def _edges(polygon):
    points = polygon.points
    return [(points[index - 1], points[index]) for index in range(len(points))]


def gap(first, second):
    """Least edge-to-edge distance between two sets of polygons, 0 where they touch, cross or nest."""
    best = math.inf
    for a in first:
        for b in second:
            if any(gdstk.inside([b.points[0]], [a])) or any(gdstk.inside([a.points[0]], [b])):
                return 0.0
            for p, q in _edges(a):
                for r, s in _edges(b):
                    best = min(best, _segment_gap(p, q, r, s))
    return best


def _boxes_apart(a, b):
    return a[0] > b[2] + TOLERANCE or b[0] > a[2] + TOLERANCE or a[1] > b[3] + TOLERANCE or b[1] > a[3] + TOLERANCE


def diffusion_islands(gds_cell, rules):
    """Connected diffusion: overlapping and abutting shapes merge, and shapes meeting at a corner join."""
    layer, datatype = rules.layer("diff")
    shapes = [Island([polygon]) for polygon in
              gdstk.boolean(gds_cell.get_polygons(layer=layer, datatype=datatype), [], "or", precision=PRECISION)]
    parent = list(range(len(shapes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for i, a in enumerate(shapes):
        for j in range(i + 1, len(shapes)):
            b = shapes[j]
            if not _boxes_apart(a.box, b.box) and gap(a.polygons, b.polygons) <= TOLERANCE:
                parent[root(j)] = root(i)
    joined = {}
    for index, shape in enumerate(shapes):
        joined.setdefault(root(index), []).extend(shape.polygons)
    islands = [Island(polygons) for polygons in joined.values()]
    return sorted(islands, key=lambda island: (island.box[1], island.box[0]))


def _overlap(box, island):
    rectangle = gdstk.rectangle(box[:2], box[2:])
    return sum(polygon.area() for polygon in gdstk.boolean([rectangle], island.polygons, "and", precision=PRECISION))


def _kind(island, gds_cell, rules):
    found = []
    for kind, implant in (("n", "nsdm"), ("p", "psdm")):
        layer, datatype = rules.layer(implant)
        shapes = gds_cell.get_polygons(layer=layer, datatype=datatype)
        if any(polygon.area() > 0 for polygon in gdstk.boolean(island.polygons, shapes, "and", precision=PRECISION)):
            found.append(kind)
    return found


# cell description

def _model(name, root):
    try:
        model = cell_model.load(name, root=root)
    except (cell_model.CellError, ViewError) as error:
        raise IslandError(str(error)) from None
    if model.groups is None:
        raise IslandError(f"{name} has no [groups]")
    if model.strike is None:
        raise IslandError(f"{name} has no [strike] pairs")
    if not any(model.strike.pairs.values()):
        raise IslandError(f"{name} lists no sensitive pairs")
    return model


def owners(name, groups, terminals):
    """{device: group}, holding the groups to the schematic's devices."""
    faults, owner = [], {}
    for group, members in groups.items():
        unknown = [device for device in members if device not in terminals]
        if unknown:
            faults.append(f"group {group} names {_listed(unknown)}, which {'is' if len(unknown) == 1 else 'are'} "
                          f"no device of {name}")
        if len(unknown) == len(members):
            faults.append(f"group {group} holds no device of {name}")
        owner.update((device, group) for device in members if device in terminals)
    loose = sorted(set(terminals) - set(owner))
    if loose:
        faults.append(f"{_listed(loose)} {'is' if len(loose) == 1 else 'are'} in no group")
    if faults:
        raise IslandError(f"{name}: " + "; ".join(faults))
    return owner


def storage_groups(name, storage, terminals, owner):
    """{storage node: group}: the group of the devices whose drain or source is the node."""
    faults, homes = [], {}
    for node in storage:
        touching = sorted({owner[device] for device, (drain, _, source) in terminals.items() if node in (drain, source)})
        if not touching:
            faults.append(f"storage node {node} is the drain or source of no device")
        elif len(touching) > 1:
            faults.append(f"storage node {node} touches devices of groups {_listed(touching)}")
        else:
            homes[node] = touching[0]
    if faults:
        raise IslandError(f"{name}: " + "; ".join(faults))
    return homes


# islands against the record

def _place(name, islands, devices, owner, gds_cell, rules):
    """Put every recorded finger on the island under its gate and name the islands; returns the layout faults."""
    faults, labels = [], {}
    for entry in devices:
        island = max(islands, key=lambda island: _overlap(entry["gate"], island))
        island.fingers.append(entry)
    for island in islands:
        island.devices = list(dict.fromkeys(entry["name"] for entry in island.fingers))
        island.groups = sorted({owner[device] for device in island.devices})
        island.labels = sorted({entry["island"] for entry in island.fingers})
        island.name = "+".join(island.labels) or f"at ({island.box[0]:g}, {island.box[1]:g})"
        for label in island.labels:
            labels.setdefault(label, []).append(island)
        if len(island.labels) > 1:
            faults.append(f"islands {_listed(island.labels)} of the record share one drawn island")
    # A recorded island split over polygons is a fault even within one group. The record names each strip of
    # a folded island on its own, so every name stays one polygon and a cut in diffusion drawn as one is caught.
    for label, drawn in labels.items():
        if len(drawn) > 1:
            drawn.sort(key=lambda island: island.box)
            parts = "; ".join(", ".join(dict.fromkeys(entry["name"] for entry in island.fingers
                                                      if entry["island"] == label)) for island in drawn)
            faults.append(f"island {label} of the record is drawn as {len(drawn)} separate islands ({parts})")
            for index, island in enumerate(drawn, start=1):
                island.name += f"/{index}"

    kinds = []
    for island in islands:
        found = _kind(island, gds_cell, rules)
        if len(found) == 1:
            island.kind = found[0]
        else:
            kinds.append(f"island {island.name} lies under {'both nsdm and psdm' if found else 'neither nsdm nor psdm'}")
    if kinds:
        raise IslandError(f"{name}: " + "; ".join(kinds))
    models = {device["name"]: device["model"] for device in devices}
    wrong = [f"{device} is {'a pfet' if island.kind == 'n' else 'an nfet'} on {island.kind} island {island.name}"
             for island in islands for device in island.devices
             if ("nfet" if island.kind == "n" else "pfet") not in models[device]]
    if wrong:
        raise IslandError(f"{name}: " + "; ".join(wrong))

    for island in islands:
        if len(island.groups) > 1:
            faults.append(f"island {island.name} holds devices of groups {_listed(island.groups)}")
    return faults


def _pairs(model, homes, islands, spacing):
    pairs, faults = [], []
    for value in (1, 0):
        for nodes in model.strike.pairs[value]:
            kinds = tuple(model.strike.kind(node, value) for node in nodes)
            sides = []
            for node, kind in zip(nodes, kinds):
                group = homes[node]
                found = [island for island in islands if island.kind == kind and group in island.groups]
                if not found:
                    faults.append(f"{node} collects on {kind} diffusion, and no {kind} island holds group {group}'s devices")
                sides.append(found)
            pair = Pair(value, tuple(nodes), kinds)
            if all(sides):
                pair.distance, pair.islands = min(
                    ((gap(a.polygons, b.polygons), (a.name, b.name)) for a in sides[0] for b in sides[1]),
                    key=lambda item: item[0])
                if pair.distance < spacing - TOLERANCE:
                    faults.append(f"{pair.label} is {pair.distance:.3f} um apart on islands {pair.islands[0]} and "
                                  f"{pair.islands[1]}, under pair_spacing ({spacing:g} um)")
            pairs.append(pair)
    return pairs, list(dict.fromkeys(faults))


def check(name, gds, placement, rules, root=ROOT):
    """Hold a hardened cell's GDS to its placement record, schematic and groups, and measure its sensitive pairs."""
    model = _model(name, root)
    schematic = pathlib.Path(root) / "cells" / name / f"{name}.spice"
    try:
        drawn = template.read_cell(gds, name)
    except template.TemplateError as error:
        raise IslandError(str(error)) from None
    try:
        devices = record.read(placement, name)
        record.check(devices, drawn, rules, schematic, name)
        terminals = record.schematic_terminals(schematic, name)
    except record.RecordError as error:
        raise IslandError(str(error)) from None
    owner = owners(name, model.groups, terminals)
    homes = storage_groups(name, model.strike.storage, terminals, owner)

    islands = diffusion_islands(drawn, rules)
    faults = _place(name, islands, devices, owner, drawn, rules)
    spacing = rules.hardening["pair_spacing"]
    pairs, pair_faults = _pairs(model, homes, islands, spacing)
    return Report(name, spacing, islands, pairs, faults + pair_faults)


# command line

def grouped_cells(root):
    """Cells that have a layout and declare [groups]."""
    names = []
    for layout in sorted((pathlib.Path(root) / "cells").glob("*/layout.py")):
        try:
            model = cell_model.load(layout.parent.name, root=root)
        except (cell_model.CellError, ViewError) as error:
            raise IslandError(str(error)) from None
        if model.groups is not None:
            names.append(layout.parent.name)
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m unflipped_rows.hardening.islands")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every cell with a layout and [groups])")
    parser.add_argument("--gds", help="default: build/gds/CELL.gds")
    parser.add_argument("--record", help="default: build/gds/CELL.placement.json")
    parser.add_argument("--report", help="default: build/reports/CELL.islands.txt")
    parser.add_argument("--rules", default=str(rule_table.TABLE))
    parser.add_argument("--root", default=str(ROOT), help="the folder holding cells/ and build/")
    options = parser.parse_args(argv)
    root = pathlib.Path(options.root)

    try:
        names = options.cells or grouped_cells(root)
        rules = rule_table.load(options.rules)
    except (IslandError, rule_table.RuleError) as error:
        print(f"islands: {error}", file=sys.stderr)
        return 1
    if len(names) > 1 and (options.gds or options.record or options.report):
        parser.error("--gds, --record and --report name the files of one cell")
    if not names:
        print("islands: no cell with [groups] has a layout yet")
        return 0

    status = 0
    for name in names:
        gds = pathlib.Path(options.gds or root / "build" / "gds" / f"{name}.gds")
        placement = pathlib.Path(options.record or root / "build" / "gds" / f"{name}.placement.json")
        out = pathlib.Path(options.report or root / "build" / "reports" / f"{name}.islands.txt")
        out.parent.mkdir(parents=True, exist_ok=True)
        try:
            report = check(name, gds, placement, rules, root)
        except IslandError as error:
            out.write_text(f"cell {name}\nfault: {error}\nverdict: fail\n")
            print(f"islands: {error}", file=sys.stderr)
            status = 1
            continue
        out.write_text(report.text())
        least = report.least
        print(f"{name}: {len(report.islands)} islands, least pair {least.distance:.3f} um" if least
              else f"{name}: {len(report.islands)} islands")
        for fault in report.faults:
            print(f"islands: {name}: {fault}", file=sys.stderr)
        if not report.passed:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
