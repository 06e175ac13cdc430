"""Drawing a row cell with gdstk: template, diffusion islands, contacts, wires and pins."""

import dataclasses
import itertools
import math

import gdstk

GRID = 0.005

# Layers whose shapes keep half their spacing rule from the cell's sides, so abutted cells stay apart.
SIDE_SPACING = {"poly": "poly.spacing", "npc": "npc.spacing"}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def facing_gaps(boxes, least):
    """Fillers between every two boxes that face each other across a gap narrower than least."""
    found = []
    for a, b in itertools.combinations(sorted(set(boxes)), 2):
        low, high = max(a[1], b[1]), min(a[3], b[3])
        if high - low > 1e-9:
            left, right = (a, b) if a[2] <= b[0] else (b, a)
            if 1e-9 < right[0] - left[2] < least - 1e-9:
                found.append((left[2], low, right[0], high))
        low, high = max(a[0], b[0]), min(a[2], b[2])
        if high - low > 1e-9:
            below, above = (a, b) if a[3] <= b[1] else (b, a)
            if 1e-9 < above[1] - below[3] < least - 1e-9:
                found.append((low, below[3], high, above[1]))
    return found


def _oriented(channel, along0, across0, along1, across1):
    """(x0, y0, x1, y1) of a box given along and across a channel that runs in x or in y."""
    if channel == "x":
        return along0, across0, along1, across1
    return across0, along0, across1, along1


@dataclasses.dataclass(frozen=True)
class Contact:
    net: str


@dataclasses.dataclass(frozen=True)
class Gate:
    name: str
    net: str
    length: float
    finger: int = 1


@dataclasses.dataclass
class Shape:
    layer: str
    box: tuple
    net: str = ""


@dataclasses.dataclass
class Device:
    name: str
    model: str
    island: str
    gate: tuple
    width: float
    length: float
    gate_net: str
    channel: str = "x"
    finger: int = 1


@dataclasses.dataclass
class Island:
    name: str
    kind: str
    box: tuple
    columns: list
    gates: dict
    pieces: list
    channel: str = "x"
    contact_li: list = dataclasses.field(default_factory=list)

    def across(self):
        """The island's extent across its channel."""
        return (self.box[1], self.box[3]) if self.channel == "x" else (self.box[0], self.box[2])


@dataclasses.dataclass
class Pin:
    name: str
    direction: str
    use: str
    marker: tuple = None


class Cell:
    def __init__(self, name, sites, rules, kind="core"):
        if not isinstance(sites, int) or sites <= 0:
            raise ValueError(f"{name}: a cell is a whole number of sites, not {sites!r}")
        self.name = name
        self.rules = rules
        self.sites = sites
        self.width = snap(sites * rules.site_width)
        self.height = rules.height
        self.kind = kind
        self.shapes = []
        self.labels = []
        self.islands = {}
        self.devices = []
        self.pins = {}

    # drawing

    def rect(self, layer, x0, y0, x1, y1, net=""):
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        if box[0] == box[2] or box[1] == box[3]:
            raise ValueError(f"{self.name}: empty {layer} rectangle {box}")
        self.rules.layer(layer)
        if layer in SIDE_SPACING:
            margin = self.rules[SIDE_SPACING[layer]] / 2
            if box[0] < margin - 1e-9 or box[2] > self.width - margin + 1e-9:
                raise ValueError(f"{self.name}: {layer} {box} lies closer than {margin:g} to a side")
        self.shapes.append(Shape(layer, box, net))
        return box

    def label(self, layer, text, x, y):
        self.rules.layer(layer)
        self.labels.append((layer, text, snap(x), snap(y)))

    # template

    def template(self, implants="full"):
        """Boundary, rails, n-well and the implant layout of a logic cell ("full") or of a tap ("bands")."""
        r = self.rules
        self.rect("prboundary", 0, 0, self.width, self.height)
        self.rect("standardc", 0, 0, self.width, self.height)
        self.rails()
        well = r.nwell_overhang
        self.rect("nwell", -well, r.nwell_edge, self.width + well, self.height + well, "VPB")
        over, lvt_pfet = r.implant_overhang, r.devices["pfet"]["model"].endswith("_lvt")
        if implants == "full":
            self.rect("nsdm", 0, -over, self.width, r.implant_edge)
            self.rect("psdm", 0, r.implant_edge, self.width, self.height + over)
            self.rect("lvtn", 0, -over, self.width, self.height + over if lvt_pfet else r.lvtn_edge)
        elif implants == "bands":
            self.rect("nsdm", 0, -over, self.width, over)
            self.rect("psdm", 0, self.height - over, self.width, self.height + over)
            self.rect("lvtn", 0, -over, self.width, over)
            if lvt_pfet:
                self.rect("lvtn", 0, self.height - over, self.width, self.height + over)
        else:
            raise ValueError(f"{self.name}: implants {implants!r}")

    def rails(self):
        r = self.rules
        half, li_half = r.rail_width / 2, r.rail_li_width / 2
        mcon = r["mcon.size"]
        for net, y in (("VGND", 0.0), ("VPWR", self.height)):
            self.rect("met1", 0, y - half, self.width, y + half, net)
            self.rect("li1", 0, y - li_half, self.width, y + li_half, net)
            for site in range(self.sites):
                x = r.pin_x_offset + site * r.pin_x_pitch
                self.rect("mcon", x - mcon / 2, y - mcon / 2, x + mcon / 2, y + mcon / 2, net)
            self.pins[net] = Pin(net, "INOUT", "GROUND" if net == "VGND" else "POWER")
            self.label("met1_label", net, r.pin_x_offset, y)
            self.rect("met1_pin", r.pin_x_offset - mcon / 2, y - mcon / 2, r.pin_x_offset + mcon / 2, y + mcon / 2, net)

    def well_pins(self):
        r = self.rules
        size = r["mcon.size"] / 2
        x = r.pin_x_offset
        self.label("nwell_label", "VPB", x, self.height)
        self.rect("nwell_pin", x - size, self.height - size, x + size, self.height + size, "VPB")
        self.pins["VPB"] = Pin("VPB", "INOUT", "POWER")
        self.label("pwell_label", "VNB", x, 0)
        self.rect("pwell_pin", x - size, -size, x + size, size, "VNB")
        self.pins["VNB"] = Pin("VNB", "INOUT", "GROUND")

    # well ties

    def well_tie(self, net, x):
        """A tap of one licon centred on x beside its rail (VGND: a p+ tap by the bottom rail, VPWR: an n+ tap by
        the top), in an implant island cut from the template's implant, with li1 to the rail."""
        r = self.rules
        if net not in ("VGND", "VPWR"):
            raise ValueError(f"{self.name}: a well tie is on VGND or VPWR, not {net!r}")
        size, enclosure, over = r["licon.size"], r["implant.enclosure.diff"], r.implant_overhang
        length = snap(r["tap.area"] / size)
        bottom = snap(over + enclosure)
        top = snap(bottom + length + enclosure)
        island = (snap(x - size / 2 - enclosure), over, snap(x + size / 2 + enclosure), top)
        if island[2] - island[0] < r["implant.width"] - 1e-9:
            raise ValueError(f"{self.name}: the implant island of the tie at x = {x:g} is under implant.width")
        flip = (lambda y: y) if net == "VGND" else (lambda y: snap(self.height - y))
        tap = (x - size / 2, flip(bottom), x + size / 2, flip(bottom + length))
        self.rect("tap", *tap, net)
        middle = flip(bottom + length / 2)
        self.rect("licon1", x - size / 2, middle - size / 2, x + size / 2, middle + size / 2, net)
        reach = size / 2 + r["li.enclosure.licon.end"]
        if net == "VGND":
            self.wire(net, x - size / 2, 0, x + size / 2, middle + reach)
        else:
            self.wire(net, x - size / 2, middle - reach, x + size / 2, self.height)
        own, other = ("psdm", "nsdm") if net == "VGND" else ("nsdm", "psdm")
        self.rect(own, island[0], flip(island[1]), island[2], flip(island[3]))
        self._cut_implant(other, (island[0], flip(island[1]), island[2], flip(island[3])))
        for other_island in self.islands.values():
            a = other_island.box
            gap = max(a[0] - tap[2], tap[0] - a[2], a[1] - max(tap[1], tap[3]), min(tap[1], tap[3]) - a[3])
            if gap < r["diff.spacing"] - 1e-9:
                raise ValueError(f"{self.name}: the tie at x = {x:g} lies within diff.spacing of island {other_island.name}")
            side = max(a[0] - island[2], island[0] - a[2])
            if other_island.kind == ("n" if net == "VGND" else "p") and side < enclosure - 1e-9:
                raise ValueError(f"{self.name}: the tie at x = {x:g} takes the implant of island {other_island.name}")

    def _cut_implant(self, layer, hole):
        """Cut a hole from the template's implant band of layer, leaving full-width bands above and below it and
        a piece on each side."""
        hole = tuple(snap(v) for v in (min(hole[0], hole[2]), min(hole[1], hole[3]), max(hole[0], hole[2]),
                                        max(hole[1], hole[3])))
        for index, shape in enumerate(self.shapes):
            box = shape.box
            if shape.layer != layer or hole[0] < box[0] or hole[2] > box[2] or box[1] >= hole[3] or box[3] <= hole[1]:
                continue
            del self.shapes[index]
            pieces = [(box[0], box[1], box[2], hole[1]), (box[0], hole[3], box[2], box[3]),
                      (box[0], hole[1], hole[0], hole[3]), (hole[2], hole[1], box[2], hole[3])]
            for piece in pieces:
                if piece[2] - piece[0] > 1e-9 and piece[3] - piece[1] > 1e-9:
                    self.rect(layer, *piece, net=shape.net)
            return
        raise ValueError(f"{self.name}: no {layer} band holds the hole {hole}")

    # devices

    def rail_clearance(self):
        """Least distance from a rail's centre to an island whose contact li must clear the rail's li."""
        r = self.rules
        return snap(r.rail_li_width / 2 + r["li.spacing"] + r["li.enclosure.licon.end"] - r["licon.enclosure.diff.end"])

    def island(self, name, kind, x0, y0, width, items, channel="x", device=None):
        """A strip of diffusion from (x0, y0), width across, holding contact rows and gates in the order given.

        channel is the direction of the channel length: along x the strip runs right with its gates drawn
        upright, along y it runs up with its gates lying across it. device names the rule table's device
        entry, by default the plain nfet or pfet of the kind."""
        r = self.rules
        if kind not in ("n", "p"):
            raise ValueError(f"{self.name}: island {name} has kind {kind!r}")
        if channel not in ("x", "y"):
            raise ValueError(f"{self.name}: island {name} has channel {channel!r}")
        if name in self.islands:
            raise ValueError(f"{self.name}: island {name} is drawn twice")
        if not items:
            raise ValueError(f"{self.name}: island {name} is empty")
        start, side = (x0, y0) if channel == "x" else (y0, x0)
        size, to_gate = r["licon.size"], r["licon.spacing.gate"]
        columns, gates, pieces = [], {}, []
        cursor, previous, piece_start, piece_net = start, None, start, None
        for item in items:
            if isinstance(item, Contact):
                if isinstance(previous, Contact):
                    raise ValueError(f"{self.name}: island {name} has two contacts in a row")
                low = cursor + (to_gate if previous else r["licon.enclosure.diff"])
                columns.append((item.net, low, low + size))
                cursor, piece_net = low + size, item.net
            elif isinstance(item, Gate):
                key = (item.name, item.finger)
                if key in gates or any(key == (d.name, d.finger) for d in self.devices):
                    raise ValueError(f"{self.name}: device {item.name} finger {item.finger} is drawn twice")
                if previous is None:
                    low = cursor + r["poly.extension.diff"]
                elif isinstance(previous, Contact):
                    low = cursor + to_gate
                else:
                    low = cursor + r["poly.spacing"]
                pieces.append((piece_net or f"{name}.{len(pieces)}", piece_start, low))
                gates[key] = (item, low, low + item.length)
                cursor = piece_start = low + item.length
                piece_net = None
            else:
                raise TypeError(f"{self.name}: island {name} holds {item!r}")
            previous = item
        end = cursor + (r["licon.enclosure.diff"] if isinstance(previous, Contact) else r["poly.extension.diff"])
        pieces.append((piece_net or f"{name}.{len(pieces)}", piece_start, end))
        box = self.rect("diff", *_oriented(channel, start, side, end, side + width))
        self._check_island(name, kind, box, gates)
        model = r.devices[device or ("nfet" if kind == "n" else "pfet")]["model"]
        for (gate_name, finger), (gate, low, high) in gates.items():
            rectangle = tuple(snap(v) for v in _oriented(channel, low, side, high, side + width))
            self.devices.append(Device(gate_name, model, name, rectangle, snap(width), gate.length, gate.net, channel,
                                       finger))
        island = Island(name, kind, box, columns, gates, pieces, channel)
        self.islands[name] = island
        for net, low, high in columns:
            island.contact_li.append(self.diffusion_contacts(island, net, low, high))
        return island

    def _check_island(self, name, kind, box, gates):
        """Hold an island to the wells, implants and lvtn of the template."""
        r, faults = self.rules, []
        x0, y0, x1, y1 = box
        if x0 < r.diff_margin - 1e-9 or x1 > self.width - r.diff_margin + 1e-9:
            faults.append(f"lies closer than {r.diff_margin} to a side")
        if kind == "n":
            if y1 + r["nwell.spacing.ndiff"] > r.nwell_edge + 1e-9:
                faults.append("is too close to the n-well (nwell.spacing.ndiff)")
            if y1 + r["implant.enclosure.diff"] > r.implant_edge + 1e-9:
                faults.append("is not enclosed by nsdm (implant.enclosure.diff)")
            if gates and y1 + r["lvtn.enclosure.gate"] > r.lvtn_edge + 1e-9:
                faults.append("has gates too close to the lvtn edge (lvtn.enclosure.gate)")
        else:
            if y0 - r["nwell.enclosure.pdiff"] < r.nwell_edge - 1e-9:
                faults.append("is not enclosed by the n-well (nwell.enclosure.pdiff)")
            if y0 - r["implant.enclosure.diff"] < r.implant_edge - 1e-9:
                faults.append("is not enclosed by psdm (implant.enclosure.diff)")
            lvt = r.devices["pfet"]["model"].endswith("_lvt")
            if gates and not lvt and y0 - r["lvtn.spacing.gate"] < r.lvtn_edge - 1e-9:
                faults.append("has gates too close to lvtn (lvtn.spacing.gate)")
        for other in self.islands.values():
            a = other.box
            gap = max(a[0] - x1, x0 - a[2], a[1] - y1, y0 - a[3])
            if gap < r["diff.spacing"] - 1e-9:
                faults.append(f"lies within diff.spacing of island {other.name}")
        if faults:
            raise ValueError(f"{self.name}: island {name} " + "; ".join(faults))

    def diffusion_contacts(self, island, net, low, high):
        """A row of contacts across the island between low and high along its channel, with its li1 strip."""
        r = self.rules
        size, pitch = r["licon.size"], r["licon.size"] + r["licon.spacing"]
        near, far = island.across()
        room = far - near - 2 * r["licon.enclosure.diff.end"]
        count = math.floor((room - size) / pitch + 1e-9) + 1
        if count < 1:
            raise ValueError(f"{self.name}: island {island.name} is too narrow for a contact")
        first = snap((near + far) / 2 - ((count - 1) * pitch + size) / 2)
        for index in range(count):
            across = first + index * pitch
            self.rect("licon1", *_oriented(island.channel, low, across, high, across + size), net)
        end = r["li.enclosure.licon.end"]
        return self.rect("li1", *_oriented(island.channel, low, first - end, high,
                                           first + (count - 1) * pitch + size + end), net)

    def device(self, name, finger=1):
        for device in self.devices:
            if device.name == name and device.finger == finger:
                return device
        raise KeyError(f"{self.name}: no device {name} finger {finger}")

    def gate_poly(self, device_name, low=None, high=None, finger=1):
        """The gate strip of a device, with its end caps or reaching across its island to low and high
        (y for a channel along x, x for a channel along y)."""
        device = self.device(device_name, finger)
        cap = self.rules["poly.endcap"]
        x0, y0, x1, y1 = device.gate
        near, far = (y0, y1) if device.channel == "x" else (x0, x1)
        near = min(near - cap, low) if low is not None else near - cap
        far = max(far + cap, high) if high is not None else far + cap
        if device.channel == "x":
            return self.rect("poly", x0, near, x1, far, device.gate_net)
        return self.rect("poly", near, y0, far, y1, device.gate_net)

    def poly_contact(self, net, x, y, upright=False):
        """A poly contact centred on (x, y), with its poly pad, npc and li pad. The pad's long enclosure runs
        along x, or along y when upright."""
        r = self.rules
        half = r["licon.size"] / 2
        for island in self.islands.values():
            a = island.box
            gap = max(a[0] - (x + half), (x - half) - a[2], a[1] - (y + half), (y - half) - a[3])
            least = r["licon.poly.spacing.diff" if island.kind == "n" else "licon.poly.spacing.pdiff"]
            if gap < least - 1e-9:
                raise ValueError(f"{self.name}: poly contact at ({x:g}, {y:g}) lies within {least} of island {island.name}")
        self.rect("licon1", x - half, y - half, x + half, y + half, net)
        side, end = r["licon.enclosure.poly"], r["licon.enclosure.poly.end"]
        if upright:
            side, end = end, side
        self.rect("poly", x - half - end, y - half - side, x + half + end, y + half + side, net)
        npc = r["npc.enclosure.licon"]
        self.rect("npc", x - half - npc, y - half - npc, x + half + npc, y + half + npc)
        li_end = r["li.enclosure.licon.end"]
        return self.rect("li1", x - half, y - half - li_end, x + half, y + half + li_end, net)

    def close_gaps(self, layer, rule):
        """Fill every gap narrower than rule between two shapes of layer that face each other, as a row of
        contacts' npc must become one band."""
        fillers = facing_gaps([shape.box for shape in self.shapes if shape.layer == layer], self.rules[rule])
        for box in fillers:
            self.rect(layer, *box)
        return len(fillers)

    def wire(self, net, x0, y0, x1, y1, layer="li1"):
        return self.rect(layer, x0, y0, x1, y1, net)

    def pin(self, net, x, y, direction, use="SIGNAL", reach=1):
        """A signal pin: an li1 pin marker centred on (x, y), reach grid points up and down."""
        r = self.rules
        half = r.pin_width / 2
        extent = reach * r.pin_y_pitch + half
        marker = self.rect("li1_pin", x - half, y - extent, x + half, y + extent, net)
        self.rect("li1", *marker, net=net)
        self.label("li1_label", net, x, y)
        self.pins[net] = Pin(net, direction, use, marker)
        return marker

    # output

    def gds_cell(self):
        cell = gdstk.Cell(self.name)
        for shape in self.shapes:
            layer, datatype = self.rules.layer(shape.layer)
            cell.add(gdstk.rectangle(shape.box[:2], shape.box[2:], layer=layer, datatype=datatype))
        for layer_name, text, x, y in self.labels:
            layer, datatype = self.rules.layer(layer_name)
            cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=datatype))
        return cell

    def write_gds(self, path):
        library = gdstk.Library("unflipped_rows", unit=1e-6, precision=1e-9)
        library.add(self.gds_cell())
        library.write_gds(str(path))

    def record(self):
        """Placement record: every device's name, model, island and gate rectangle."""
        return {
            "cell": self.name,
            "devices": [
                {"name": d.name, "model": d.model, "island": d.island, "gate": list(d.gate),
                 "width": d.width, "length": d.length, "channel": d.channel, "finger": d.finger}
                for d in self.devices
            ],
        }
