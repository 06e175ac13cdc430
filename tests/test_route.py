import math
import os
import subprocess
import sys

import pytest

from unflipped_rows import rules as rule_table
from unflipped_rows.layout import route, template
from unflipped_rows.layout.cell import Cell, Contact, Gate, snap
from helpers import ROOT

TRACKS = [0.45, 0.79, 1.13, 1.47, 1.81, 2.15, 2.49, 2.83, 3.17, 3.51]
SPACED = ("li1", "mcon", "met1", "via", "met2")


@pytest.fixture(scope="module")
def rules():
    return rule_table.load()


def inverter_pair(rules, sites=12):
    """Two inverters in a row, A to Y to Z, on one n and one p strip."""
    nfet, pfet = rules.devices["nfet"], rules.devices["pfet"]
    cell = Cell("PAIR", sites, rules)
    cell.template()
    n = cell.island("N", "n", 0.6, cell.rail_clearance(), nfet["width"],
                    [Contact("Y"), Gate("XN1", "A", nfet["length"]), Contact("VGND"),
                     Gate("XN2", "Y", nfet["length"]), Contact("Z")])
    p_bottom = snap(cell.height - cell.rail_clearance() - pfet["width"])
    p = cell.island("P", "p", 1.2, p_bottom, pfet["width"],
                    [Contact("Y"), Gate("XP1", "A", pfet["length"]), Contact("VPWR"),
                     Gate("XP2", "Y", pfet["length"]), Contact("Z")])
    router = route.Router(cell, TRACKS)
    router.add_islands([n, p])
    for net, x in (("A", 0.23), ("Z", cell.width - 0.23)):
        marker = cell.pin(net, x, 2.04, "INPUT" if net == "A" else "OUTPUT")
        router.add(net, x, marker[1], marker[3])
    return cell, router


def gap(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
    return math.hypot(dx, dy)


def spacing_faults(cell, rules):
    least = {"li1": rules["li.spacing"], "mcon": rules["mcon.spacing"], "met1": rules["met1.spacing"],
             "via": rules["via.spacing"], "met2": rules["met2.spacing"]}
    shapes = [s for s in cell.shapes if s.layer in SPACED]
    found = []
    for index, a in enumerate(shapes):
        for b in shapes[index + 1:]:
            if a.layer == b.layer and a.net != b.net and gap(a.box, b.box) < least[a.layer] - 1e-9:
                found.append((a.layer, a.net, a.box, b.net, b.box))
    return found


def connected(cell, net):
    """Whether a net's li1, mcon, met1, via and met2 shapes form one piece."""
    shapes = [s for s in cell.shapes if s.net == net and s.layer in SPACED]
    joins = {("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2")}
    parent = list(range(len(shapes)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, a in enumerate(shapes):
        for j in range(i + 1, len(shapes)):
            b = shapes[j]
            same = a.layer == b.layer or (a.layer, b.layer) in joins or (b.layer, a.layer) in joins
            if same and gap(a.box, b.box) < 1e-9:
                parent[root(i)] = root(j)
    return len({root(i) for i in range(len(shapes))}) == 1


def test_pair_routes_clean_and_connected(rules):
    cell, router = inverter_pair(rules)
    rounds = router.route()
    assert rounds <= router.rounds
    assert spacing_faults(cell, rules) == []
    for net in ("A", "Y", "Z"):
        assert connected(cell, net), net


def test_routed_pair_keeps_the_template(rules, tmp_path):
    cell, router = inverter_pair(rules)
    router.route()
    path = tmp_path / "PAIR.gds"
    cell.write_gds(path)
    template.check(path, "PAIR", rules)


def test_net_with_one_terminal(rules):
    cell, router = inverter_pair(rules)
    router.add("LONE", 5.0, 1.5, 1.9)
    cell.rect("li1", 4.915, 1.5, 5.085, 1.9, "LONE")
    with pytest.raises(route.RouteError, match="LONE has only one terminal"):
        router.route()


def test_terminal_off_every_track(rules):
    cell, router = inverter_pair(rules)
    router.add("A", 4.0, 1.23, 1.37)
    with pytest.raises(route.RouteError, match="holds no track"):
        router.route()


def test_shape_without_a_net(rules):
    cell, router = inverter_pair(rules)
    cell.rect("li1", 4.915, 1.5, 5.085, 1.9)
    with pytest.raises(route.RouteError, match="has no net"):
        router.route()


SHORT_TRACKS = [0.45, 0.79, 2.15, 2.83, 3.17]


def test_too_few_rounds_fail(rules):
    # five tracks leave the pair short of room, so one round and its repair leave conflicts
    cell, router = inverter_pair(rules)
    router.tracks = SHORT_TRACKS
    router.rounds = 1
    with pytest.raises(route.RouteError, match="still conflict after 1 rounds and repair"):
        router.route()


def test_repair_clears_what_the_rounds_leave(rules):
    cell, router = inverter_pair(rules)
    router.tracks = SHORT_TRACKS
    router.rounds = 3
    left = []
    repair = router._repair

    def watched(routes, terminals, bad):
        left.append(len(bad))
        return repair(routes, terminals, bad)

    router._repair = watched
    router.route()
    assert left and left[0] > 0
    assert spacing_faults(cell, rules) == []


@pytest.mark.parametrize("distance, bridged", [(0.135, True), (0.14, False)])
def test_bridge_just_inside_and_at_the_spacing(rules, distance, bridged):
    cell, router = inverter_pair(rules)
    left = (1.0, 2.0, 1.3, 2.26)
    right = (snap(1.3 + distance), 2.07, 2.0, 2.19)
    for first, second in ((left, right), (right, left)):
        found = router._bridges("met1", [first, second])
        assert found == ([(1.3, 2.07, right[0], 2.19)] if bridged else [])


def test_no_bridge_between_cuts(rules):
    cell, router = inverter_pair(rules)
    assert router._bridges("mcon", [(1.0, 1.0, 1.17, 1.17), (1.2, 1.0, 1.37, 1.17)]) == []


def test_bridge_below_and_above(rules):
    cell, router = inverter_pair(rules)
    low, high = (1.0, 1.0, 1.3, 1.2), (1.1, 1.3, 1.2, 1.6)
    assert router._bridges("met2", [low, high]) == [(1.1, 1.2, 1.2, 1.3)]
    assert router._bridges("met2", [high, low]) == [(1.1, 1.2, 1.2, 1.3)]


def test_well_ties_keep_the_template(rules, tmp_path):
    cell = Cell("TIES", 6, rules)
    cell.template()
    cell.well_tie("VGND", 1.15)
    cell.well_tie("VPWR", 1.61)
    cell.well_tie("VGND", 2.07)
    path = tmp_path / "TIES.gds"
    cell.write_gds(path)
    template.check(path, "TIES", rules)
    nsdm = [s.box for s in cell.shapes if s.layer == "nsdm"]
    psdm = [s.box for s in cell.shapes if s.layer == "psdm"]
    taps = [s.box for s in cell.shapes if s.layer == "tap"]
    assert len(taps) == 3
    for tap, implant, other in ((taps[0], psdm, nsdm), (taps[1], nsdm, psdm)):
        assert any(b[0] <= tap[0] and b[2] >= tap[2] and b[1] <= tap[1] and b[3] >= tap[3] for b in implant)
        assert not any(gap(b, tap) < rules["implant.enclosure.diff"] - 1e-9 for b in other)


def test_tie_on_a_signal_net(rules):
    cell = Cell("TIES", 6, rules)
    cell.template()
    with pytest.raises(ValueError, match="on VGND or VPWR"):
        cell.well_tie("A", 1.15)


def test_tie_beside_an_island(rules):
    nfet = rules.devices["nfet"]
    cell = Cell("TIES", 6, rules)
    cell.template()
    cell.island("N", "n", 0.6, cell.rail_clearance(), nfet["width"],
                [Contact("VGND"), Gate("XN", "A", nfet["length"]), Contact("Y")])
    right = cell.islands["N"].box[2]
    with pytest.raises(ValueError, match="within diff.spacing"):
        cell.well_tie("VGND", snap(right + 0.3))


def test_tie_without_an_implant_band(rules):
    cell = Cell("TIES", 6, rules)
    with pytest.raises(ValueError, match="no nsdm band"):
        cell.well_tie("VGND", 1.15)


def test_merge_joins_pieces_in_line():
    pieces = [(1.0, 2.0, 1.5, 2.14), (1.5, 2.0, 2.0, 2.14), (2.0, 2.0, 2.3, 2.14)]
    assert route._merge(pieces) == [(1.0, 2.0, 2.3, 2.14)]
    assert route._merge(list(reversed(pieces))) == [(1.0, 2.0, 2.3, 2.14)]


def test_merge_keeps_apart_what_does_not_touch():
    pieces = [(1.0, 2.0, 1.5, 2.14), (1.51, 2.0, 2.0, 2.14), (1.0, 2.2, 1.5, 2.34)]
    assert route._merge(pieces) == sorted(pieces)


def test_merge_drops_a_piece_inside_another():
    assert route._merge([(1.0, 1.0, 2.0, 2.0), (1.2, 1.2, 1.4, 1.4)]) == [(1.0, 1.0, 2.0, 2.0)]


# three nets on one row, each terminal an li1 column over the inner tracks
CASE = """
from unflipped_rows import rules as rule_table
from unflipped_rows.layout.cell import Cell, snap
from unflipped_rows.layout.route import Router

rules = rule_table.load(rule_table.TABLE)
cell = Cell("ROUTE_CASE", 12, rules)
cell.template()
first = snap(rules.rail_width / 2 + rules["met1.spacing"] + rules["met1.width"] / 2)
count = int((cell.height - 2 * first) / rules.pin_y_pitch + 1e-9) + 1
tracks = [snap(first + k * rules.pin_y_pitch) for k in range(count)]
router = Router(cell, tracks)
low, high = tracks[1] - 0.3, tracks[-2] + 0.3
for net, columns in (("A", (0, 4, 8)), ("B", (1, 6)), ("C", (2, 5, 9))):
    for column in columns:
        x = rules.pin_x_offset + column * rules.pin_x_pitch
        cell.rect("li1", x - 0.085, low, x + 0.085, high, net=net)
        router.add(net, x, low, high)
router.route()
for shape in cell.shapes:
    print(shape.layer, shape.box, shape.net)
"""


def drawn(seed):
    environment = dict(os.environ, PYTHONHASHSEED=str(seed), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-c", CASE], cwd=ROOT, env=environment, capture_output=True,
                            text=True, check=True)
    return result.stdout


def test_routes_alike_under_every_hash_seed():
    shapes = drawn(0)
    assert shapes.count("\n") > 20
    for seed in (1, 2, 3, 4):
        assert drawn(seed) == shapes
