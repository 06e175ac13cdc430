"""Routing a cell's nets on a grid of li1 columns and met1 and met2 tracks, by negotiated congestion.

The grid's columns are the terminals' centres, with more in wide gaps, and its rows are tracks at the pin
pitch. li1 runs along a column and steps to the next one, met1 and met2 run along and across tracks, and
an mcon joins li1 to met1 and a via met1 to met2, each with its pads. Every node, step and cut is a
resource that carries the boxes it draws. Two resources conflict where their boxes break the rule table's
spacing: always for two nets, and within one net for cuts and for pads out of line. Each round routes every
net again as a tree (PathFinder), at prices that rise with the sharing now and before, until nothing is
shared or the stated number of rounds runs out."""

import heapq
import itertools
import math

from unflipped_rows.layout.cell import facing_gaps, snap

BUCKET = 1.0
# base price of a step per um of its length, and of a cut
PRICE = {"li1": 2.0, "li1_along": 4.0, "met1": 1.0, "met2": 0.8, "met1_across": 3.0, "met2_across": 2.0, "mcon": 0.4, "via": 0.6}
PRESENT_GROWTH = 1.6
# the net of a kept-out area, which no terminal can have
KEPT_OUT = "<kept out>"
HISTORY_STEP = 0.5


class RouteError(ValueError):
    pass


def _gap(a, b):
    """Euclidean distance between two boxes, 0 when they touch or overlap."""
    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
    return math.hypot(dx, dy)


def _merge_along(boxes, axis):
    """Boxes with the same extent across axis that touch along it, as one."""
    rows = {}
    for box in boxes:
        rows.setdefault((box[1 - axis], box[3 - axis]), []).append(box)
    found = []
    for (near, far), row in rows.items():
        row.sort(key=lambda b: b[axis])
        spans = [[row[0][axis], row[0][axis + 2]]]
        for box in row[1:]:
            if box[axis] <= spans[-1][1] + 1e-9:
                spans[-1][1] = max(spans[-1][1], box[axis + 2])
            else:
                spans.append([box[axis], box[axis + 2]])
        for low, high in spans:
            found.append((low, near, high, far) if axis == 0 else (near, low, far, high))
    return found


def _merge(boxes):
    """The same area in fewer boxes: pieces in line along x or along y that touch become one."""
    boxes = sorted(set(boxes))
    while True:
        before = boxes
        for axis in (0, 1):
            boxes = _merge_along(boxes, axis)
        boxes = sorted({box for box in boxes if not any(
            other != box and other[0] <= box[0] and other[1] <= box[1] and other[2] >= box[2] and other[3] >= box[3]
            for other in boxes)})
        if boxes == before:
            return boxes


class Router:
    def __init__(self, cell, tracks, rounds=60, gap_column=0.6, metals=("met1", "met2"), history_step=HISTORY_STEP,
                 prices=None):
        r = cell.rules
        if not metals or metals[0] != "met1" or not set(metals) <= {"met1", "met2"}:
            raise RouteError(f"{cell.name}: routing metals {metals!r} are not met1 or met1 and met2")
        unknown = sorted(set(prices or {}) - set(PRICE))
        if unknown:
            raise RouteError(f"{cell.name}: no price named {unknown}")
        self.cell = cell
        self.metals = tuple(metals)
        self.price = PRICE | dict(prices or {})
        self.history_step = history_step
        self.tracks = [snap(y) for y in tracks]
        self.rounds = rounds
        self.gap_column = gap_column
        self.spacing = {"li1": r["li.spacing"], "mcon": r["mcon.spacing"], "met1": r["met1.spacing"],
                        "via": r["via.spacing"], "met2": r["met2.spacing"]}
        self.li_half = r["li.width"] / 2
        self.mcon_half = r["mcon.size"] / 2
        self.via_half = r["via.size"] / 2
        # pads lie along the tracks, their long enclosure in x, so a wire on the next track clears them
        self.mcon_pad = (self.mcon_half + r["met1.enclosure.mcon.end"], self.mcon_half + r["met1.enclosure.mcon"])
        self.pad = (max(self.via_half + r["met1.enclosure.via.end"], self.via_half + r["met2.enclosure.via.end"]),
                    max(self.via_half + r["met1.enclosure.via"], self.via_half + r["met2.enclosure.via"]))
        self.wire_half = {"met1": r["met1.width"] / 2, "met2": r["met2.width"] / 2}
        self.terminals = []
        self.kept_out = []
        self.columns = []

    def add(self, net, x, low, high, group=None):
        """A terminal: an li1 column of net at x from low to high, already drawn.

        A group routes as a net of its own, so that one net can be joined in separate trees."""
        self.terminals.append((group or net, net, [(snap(x), snap(low), snap(high))]))

    def add_column(self, x):
        """A column of the grid with no terminal, such as over a gate whose poly needs no contact."""
        self.columns.append(snap(x))

    def add_rail(self, net, low, high, group):
        """A terminal that any column meets between low and high, such as a rail that a track runs along."""
        self.terminals.append((group, net, [(None, snap(low), snap(high))]))

    def keep_out(self, layer, box):
        """An area of layer that no net may use, such as the room above a pin that the block's router needs."""
        if layer not in self.spacing:
            raise RouteError(f"{self.cell.name}: no routing layer {layer}")
        self.kept_out.append((layer, tuple(snap(v) for v in box), KEPT_OUT))

    def add_any(self, net, columns, group):
        """A terminal that any one of several li1 columns of net meets, such as every strap of a rail."""
        if not columns:
            raise RouteError(f"{self.cell.name}: group {group} of {net} has no column to reach")
        self.terminals.append((group, net, [(snap(x), snap(low), snap(high)) for x, low, high in columns]))

    def add_islands(self, islands, skip=(), upright=(), sides=None):
        """The islands' contacts and gates as terminals, every contact first. Supply contacts strap to their
        rail instead, and each gate gets a poly contact beside its island, on the side that faces the other
        row, or for a strip whose channel runs along y, beside it on the side that sides gives (1 for the
        right, -1 for the left, by island name; the right by default). Gates of the nets in skip get no
        contact, for the caller draws their poly. Islands of the kinds in upright get upright poly contacts,
        which leave room to move them along the strip.

        A gate's contact moves away from a signal contact of its island that it would keep from rising in
        li, when the gate's other side does not need it."""
        cell, rules = self.cell, self.cell.rules
        straps, deferred = {"VGND": [], "VPWR": []}, []
        for island in islands:
            for (net, _, _), li in zip(island.columns, island.contact_li):
                if net in straps:
                    strap = (li[0], 0, li[2], li[3]) if net == "VGND" else (li[0], li[1], li[2], cell.height)
                    # a strip with another between it and its rail joins a strap of that rail instead
                    if any(other is not island and other.box[0] < strap[2] and other.box[2] > strap[0]
                           and other.box[1] < strap[3] and other.box[3] > strap[1] for other in islands):
                        deferred.append((net, li))
                    else:
                        straps[net].append(cell.wire(net, *strap))
                else:
                    self.add(net, (li[0] + li[2]) / 2, li[1], li[3])
        for index, (net, li) in enumerate(deferred, start=1):
            group = f"{net}:{index}"
            self.add(net, (li[0] + li[2]) / 2, li[1], li[3], group=group)
            rail = 0.0 if net == "VGND" else cell.height
            if rail in self.tracks:
                self.add_rail(net, rail, rail, group)
            else:
                self.add_any(net, [((s[0] + s[2]) / 2, s[1], s[3]) for s in straps[net]], group)
        half = rules["licon.size"] / 2
        clear = rules["li.width"] + rules["li.spacing"]
        for island in islands:
            rising = [(low + high) / 2 for net, low, high in island.columns if net not in straps]
            for (name, finger), (gate, low, high) in island.gates.items():
                if gate.net in skip:
                    continue
                centre = (low + high) / 2
                away = rules["licon.poly.spacing.diff" if island.kind == "n" else "licon.poly.spacing.pdiff"] + half
                if island.channel == "y":
                    side = (sides or {}).get(island.name, 1)
                    x = snap(island.box[2] + away if side > 0 else island.box[0] - away)
                    y = snap(centre)
                else:
                    pushes = [math.copysign(clear - abs(centre - column), centre - column) for column in rising
                              if abs(centre - column) < clear - 1e-9]
                    x = snap(centre + pushes[0]) if len(pushes) == 1 else snap(centre)
                    y = snap(island.box[3] + away if island.kind == "n" else island.box[1] - away)
                pad = cell.poly_contact(gate.net, x, y, upright=island.kind in upright)
                poly = cell.shapes[-3].box
                if island.channel == "y":
                    cell.gate_poly(name, low=poly[0], high=poly[2], finger=finger)
                else:
                    cell.gate_poly(name, low=poly[1], high=poly[3], finger=finger)
                self.add(gate.net, x, pad[1], pad[3])

    # grid

    def _columns(self):
        xs = sorted({x for _, _, columns in self.terminals for x, _, _ in columns if x is not None}
                    | set(self.columns))
        extra = []
        for a, b in zip(xs, xs[1:]):
            count = int((b - a) // self.gap_column)
            extra += [snap(a + (b - a) * k / count) for k in range(1, count)] if count > 1 else []
        return sorted(set(xs) | set(extra))

    def _build(self):
        self.fixed = [(shape.layer, shape.box, shape.net) for shape in self.cell.shapes if shape.layer in self.spacing]
        for layer, box, net in self.fixed:
            if not net:
                raise RouteError(f"{self.cell.name}: a {layer} shape at {box} has no net")
        self.fixed += self.kept_out
        xs, ys = self._columns(), self.tracks
        self.xs = xs
        boxes, owners, graph = [], [], {}

        def resource(*shapes):
            """One resource drawing one or more (layer, box) shapes."""
            index = len(owners)
            owners.append([])
            for layer, box in shapes:
                boxes.append((layer, tuple(snap(v) for v in box), index))
                owners[index].append(len(boxes) - 1)
            return index

        li, m, v = self.li_half, self.mcon_half, self.via_half
        pad, wire = self.pad, self.wire_half
        node = {}
        for i, x in enumerate(xs):
            for j, y in enumerate(ys):
                node[("li1", i, j)] = resource(("li1", (x - li, y - li, x + li, y + li)))
                for metal in self.metals:
                    w = wire[metal]
                    node[(metal, i, j)] = resource((metal, (x - w, y - w, x + w, y + w)))
        self.node = node

        def link(a, b, uses, price):
            graph.setdefault(a, []).append((b, uses, price))
            graph.setdefault(b, []).append((a, uses, price))

        for i, x in enumerate(xs):
            for j, y in enumerate(ys):
                cut = resource(("mcon", (x - m, y - m, x + m, y + m)),
                               ("met1", (x - self.mcon_pad[0], y - self.mcon_pad[1], x + self.mcon_pad[0], y + self.mcon_pad[1])))
                link(("li1", i, j), ("met1", i, j), (cut,), self.price["mcon"])
                if "met2" in self.metals:
                    cut = resource(("via", (x - v, y - v, x + v, y + v)),
                                   ("met1", (x - pad[0], y - pad[1], x + pad[0], y + pad[1])),
                                   ("met2", (x - pad[0], y - pad[1], x + pad[0], y + pad[1])))
                    link(("met1", i, j), ("met2", i, j), (cut,), self.price["via"])
                if j + 1 < len(ys):
                    up = ys[j + 1]
                    step = resource(("li1", (x - li, y, x + li, up)))
                    link(("li1", i, j), ("li1", i, j + 1), (step,), self.price["li1"] * (up - y))
                    for metal in self.metals:
                        w = wire[metal]
                        step = resource((metal, (x - w, y, x + w, up)))
                        link((metal, i, j), (metal, i, j + 1), (step,), self.price[f"{metal}_across"] * (up - y))
                if i + 1 < len(xs):
                    right = xs[i + 1]
                    step = resource(("li1", (x, y - li, right, y + li)))
                    link(("li1", i, j), ("li1", i + 1, j), (step,), self.price["li1_along"] * (right - x))
                    for metal in self.metals:
                        w = wire[metal]
                        step = resource((metal, (x, y - w, right, y + w)))
                        link((metal, i, j), (metal, i + 1, j), (step,), self.price[metal] * (right - x))
        self.graph, self.boxes, self.owners = graph, boxes, owners
        cut_pads = {index for index, numbers in enumerate(owners) if len(numbers) > 1}

        # conflicts between resources, each with whether their shapes touch, and with drawn shapes
        buckets = {}
        for number, (layer, box, _) in enumerate(boxes):
            for key in range(math.floor(box[0] / BUCKET), math.floor(box[2] / BUCKET) + 1):
                buckets.setdefault((layer, key), []).append(number)
        pairs = {}
        for number, (layer, box, index) in enumerate(boxes):
            least = self.spacing[layer]
            for key in range(math.floor((box[0] - least) / BUCKET), math.floor((box[2] + least) / BUCKET) + 1):
                for other_number in buckets.get((layer, key), ()):
                    other_box, other = boxes[other_number][1], boxes[other_number][2]
                    if other == index:
                        continue
                    gap = _gap(box, other_box)
                    if gap < least - 1e-9:
                        # one net's wires in line on a track or a column join through the steps between them
                        in_line = layer not in ("mcon", "via") and (
                            abs(box[1] + box[3] - other_box[1] - other_box[3]) < 1e-6
                            or abs(box[0] + box[2] - other_box[0] - other_box[2]) < 1e-6)
                        # One net's wires join through the tree they belong to. Its cuts do not, and two of its
                        # pads out of line leave a notch between them.
                        pads = index in cut_pads and other in cut_pads
                        touching = (in_line or gap < 1e-9 or layer == "li1" or (layer in ("met1", "met2") and not pads)
                                    ) and not (layer in ("mcon", "via") and box != other_box)
                        key2 = (min(index, other), max(index, other))
                        pairs[key2] = pairs.get(key2, True) and touching
        self.conflicts = [[] for _ in owners]
        for (a, b), touching in pairs.items():
            self.conflicts[a].append((b, touching))
            self.conflicts[b].append((a, touching))
        self.blocked = [set() for _ in owners]
        for layer, shape, net in self.fixed:
            least = self.spacing[layer]
            for key in range(math.floor((shape[0] - least) / BUCKET), math.floor((shape[2] + least) / BUCKET) + 1):
                for number in buckets.get((layer, key), ()):
                    _, box, index = boxes[number]
                    gap = _gap(shape, box)
                    if gap < least - 1e-9:
                        in_line = layer not in ("mcon", "via") and (
                            (box[0], box[2]) == (shape[0], shape[2]) or (box[1], box[3]) == (shape[1], shape[3]))
                        if not (in_line or (gap < 1e-9 and layer not in ("mcon", "via"))):
                            self.blocked[index].add("*")
                        self.blocked[index].add(net)

    def _allowed(self, index, net):
        """A resource a net may use: clear of every drawn shape, or touching only its own net's."""
        blocked = self.blocked[index]
        return not blocked or blocked == {net}

    # routing

    def _net_terminals(self):
        """{group: [terminal nodes]}, and each group's net in self.net_of."""
        found, self.net_of = {}, {}
        for group, net, columns in self.terminals:
            if self.net_of.setdefault(group, net) != net:
                raise RouteError(f"{self.cell.name}: group {group} holds terminals of {self.net_of[group]} and {net}")
            nodes = []
            for x, low, high in columns:
                every = range(len(self.xs)) if x is None else [self.xs.index(x)]
                held = [("li1", i, j) for i in every for j, y in enumerate(self.tracks)
                        if y - self.li_half < high - 1e-9 and y + self.li_half > low + 1e-9]
                if not held:
                    where = "along the cell" if x is None else f"at x = {x:g}"
                    raise RouteError(f"{self.cell.name}: the {net} terminal {where} ({low:g} to {high:g}) "
                                     f"holds no track")
                nodes += held
            found.setdefault(group, []).append(nodes)
        for group, terminals in found.items():
            if len(terminals) < 2:
                raise RouteError(f"{self.cell.name}: net {group} has only one terminal")
        return found

    def _price(self, uses, net):
        total = 0.0
        for index in uses:
            if not self._allowed(index, net) or (self.hard and self.load[index]):
                return None
            total += (1.0 + self.history[index]) * (1.0 + self.present * self.load[index])
        return total

    def _occupy(self, net, used, sign):
        """Add a net's resources to the users (sign 1) or take them away (sign -1), keeping each load."""
        for index in used:
            if sign > 0:
                self.users[index].add(net)
            else:
                self.users[index].discard(net)
            self.load[index] += sign
            for other, _ in self.conflicts[index]:
                self.load[other] += sign

    def _route_net(self, group, terminals):
        net = self.net_of[group]
        tree = set(terminals[0])
        used = set()
        for target in sorted(terminals[1:], key=lambda nodes: abs(nodes[0][1] - terminals[0][0][1])):
            goal = set(target)
            if goal & tree:
                continue
            # A*, with the cheapest price per um along a track as the estimate of what is left
            aim = self.xs[target[0][1]]
            floor = min(self.price[metal] for metal in self.metals)

            def estimate(node):
                return floor * abs(self.xs[node[1]] - aim)

            counter = itertools.count()
            # Seed the queue in sorted order. A set of node keys iterates in string-hash order, which changes
            # from run to run and made the route differ between runs.
            queue = [(estimate(start), next(counter), 0.0, start) for start in sorted(tree)]
            heapq.heapify(queue)
            best, came = {start: 0.0 for start in tree}, {}
            reached = None
            while queue:
                _, _, cost, here = heapq.heappop(queue)
                if cost > best.get(here, math.inf) + 1e-12:
                    continue
                if here in goal:
                    reached = here
                    break
                for there, uses, price in self.graph.get(here, ()):
                    extra = self._price(uses + (self.node[there],), net)
                    if extra is None:
                        continue
                    new = cost + price * extra
                    if new < best.get(there, math.inf) - 1e-12:
                        best[there] = new
                        came[there] = (here, uses)
                        heapq.heappush(queue, (new + estimate(there), next(counter), new, there))
            if reached is None:
                raise RouteError(f"{self.cell.name}: net {net} cannot reach its terminal at "
                                 f"x = {self.xs[target[0][1]]:g}")
            here = reached
            while here not in tree:
                previous, uses = came[here]
                used.update(uses)
                used.add(self.node[here])
                tree.add(here)
                here = previous
            # of a terminal with several columns, only the one reached joins the tree
            tree.update(node for node in goal if node[1] == reached[1])
        for nodes in terminals:
            used.update(self.node[n] for n in nodes if n in tree)
        return used

    def _bridges(self, layer, boxes):
        """Fillers between one net's pieces that face each other closer than the layer's spacing, so that no
        notch is left between a pad and a wire or between two pads."""
        if layer in ("mcon", "via"):
            return []
        return facing_gaps(boxes, self.spacing[layer])

    def _overused(self, users):
        """Resources whose users are of two nets, or of one net where their shapes do not join."""
        bad = set()
        for index, groups in enumerate(users):
            if len({self.net_of[group] for group in groups}) > 1:
                bad.add(index)
            for other, touching in self.conflicts[index]:
                for a in groups:
                    for b in users[other]:
                        if self.net_of[a] != self.net_of[b] or not touching:
                            bad.update((index, other))
        return bad

    def _repair(self, routes, terminals, bad):
        """Route each net still in conflict again with every other net's resources barred, round after round,
        while that clears some conflict; returns the conflicts left."""
        for _ in range(self.rounds):
            cleared = False
            for group in sorted({group for index in bad for group in self.users[index]}):
                self._occupy(group, routes[group], -1)
                self.hard = True
                try:
                    found = self._route_net(group, terminals[group])
                except RouteError:
                    found = None
                self.hard = False
                if found is not None:
                    routes[group], cleared = found, True
                self._occupy(group, routes[group], 1)
            bad = self._overused(self.users)
            if not bad or not cleared:
                return bad
        return bad

    def route(self):
        """Route every net and draw it; returns the number of rounds taken.

        When negotiation leaves conflicts, the round that left the fewest is taken again and repaired."""
        self._build()
        terminals = self._net_terminals()
        self.history = [0.0] * len(self.owners)
        self.load = [0] * len(self.owners)
        self.users = [set() for _ in self.owners]
        self.present = 0.5
        self.hard = False
        routes, best = {}, None
        order = sorted(terminals, key=lambda name: (-len(terminals[name]), name))
        for round_number in range(1, self.rounds + 1):
            for group in order:
                self._occupy(group, routes.get(group, ()), -1)
                routes[group] = self._route_net(group, terminals[group])
                self._occupy(group, routes[group], 1)
            bad = self._overused(self.users)
            if not bad:
                break
            if best is None or len(bad) < best[0]:
                best = (len(bad), {group: set(used) for group, used in routes.items()})
            for index in bad:
                self.history[index] += self.history_step
            self.present *= PRESENT_GROWTH
        else:
            routes = best[1]
            self.load = [0] * len(self.owners)
            self.users = [set() for _ in self.owners]
            for group in order:
                self._occupy(group, routes[group], 1)
            bad = self._repair(routes, terminals, self._overused(self.users))
            if bad:
                raise RouteError(f"{self.cell.name}: {len(bad)} resources still conflict after {self.rounds} rounds "
                                 f"and repair")
        for group, used in sorted(routes.items()):
            net = self.net_of[group]
            drawn = {}
            for index in sorted(used):
                for number in self.owners[index]:
                    layer, box, _ = self.boxes[number]
                    drawn.setdefault(layer, []).append(box)
            for layer, boxes in drawn.items():
                boxes = _merge(boxes)
                for box in boxes + self._bridges(layer, boxes):
                    self.cell.rect(layer, *box, net=net)
        self.round_count = round_number
        return round_number
