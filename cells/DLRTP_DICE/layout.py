import math

from unflipped_rows.layout.cell import GRID, Cell, Contact, Gate, snap
from unflipped_rows.layout.route import Router

SITES = 32
# met2 costs ten times met1 across the rows and thirty times along them, so the router takes it only where
# li1 and met1 leave no way through.
MET2_PRICES = {"met2": 30.0, "met2_across": 10.0, "via": 10.0}
# G4's lower p strip stands this far past its least x, which moves it from 2.0 to 2.6 um from G1's nfet.
P4L_SHIFT = 0.65

# Every gate is drawn with its channel along x. The n side holds one row of strips, and the p side two rows
# with a row of poly contacts between them, so G2's and G4's pfets fold into two strips each. Along x every
# row runs G2 G1 G3 G4, so that G1 and G3, which each drive a gate of G2 and of G4, sit between them, and the
# pair_spacing between G1 and G3 also keeps G2 from G4. G1's and G3's pfets lie in the upper p row, well
# away from every n strip.
#
# RESET_B reaches its ten gates through a poly bus between the n gate contacts and the lower p gate
# contacts, so only one poly contact takes it from its pin. Its pfets therefore sit in the lower p strips.


def n_g1(n):
    return [Contact("VGND"), Gate("XSN1", "X2", n), Contact("X1")]


def n_g2(n):
    return [Contact("Q"), Gate("XQN", "X2", n), Contact("VGND"), Gate("XDN2", "D", n), Contact("DD2"),
            Gate("XTNG2", "GATE", n), Gate("XTNR2", "RESET_B", n), Contact("X2"), Gate("XCNE2", "EB2", n),
            Gate("XCNR2", "RESET_B", n), Gate("XSN2", "X3", n), Contact("VGND"), Gate("XENR2", "RESET_B", n),
            Gate("XENG2", "GATE", n), Contact("EB2")]


def n_g3(n):
    return [Contact("VGND"), Gate("XSN3", "X4", n), Contact("X3")]


def n_g4(n):
    return [Contact("EB4"), Gate("XENG4", "GATE", n), Gate("XENR4", "RESET_B", n), Contact("VGND"),
            Gate("XSN4", "X1", n), Gate("XCNR4", "RESET_B", n), Gate("XCNE4", "EB4", n), Contact("X4"),
            Gate("XTNR4", "RESET_B", n), Gate("XTNG4", "GATE", n), Contact("DD4"), Gate("XDN4", "D", n),
            Contact("VGND")]


def p_g1(p):
    return [Contact("VPWR"), Gate("XSP1", "X4", p), Contact("X1")]


def p_g2_lower(p):
    return [Contact("VPWR"), Gate("XQP", "X2", p, 2), Contact("Q"), Gate("XQP", "X2", p), Contact("VPWR"),
            Gate("XEPG2", "GATE", p), Contact("EB2"), Gate("XEPR2", "RESET_B", p), Contact("VPWR"),
            Gate("XRS2", "RESET_B", p), Contact("X2")]


def p_g2_upper(p):
    return [Contact("VPWR"), Gate("XDP2", "D", p), Contact("DD2"), Gate("XTP2", "EB2", p), Contact("X2"),
            Gate("XCP2", "GATE", p), Gate("XSP2", "X1", p), Contact("VPWR")]


def p_g3(p):
    return [Contact("X3"), Gate("XSP3", "X2", p), Contact("VPWR")]


def p_g4_lower(p):
    return [Contact("X4"), Gate("XRS4", "RESET_B", p), Contact("VPWR"), Gate("XEPR4", "RESET_B", p),
            Contact("EB4"), Gate("XEPG4", "GATE", p), Contact("VPWR")]


def p_g4_upper(p):
    return [Contact("VPWR"), Gate("XSP4", "X3", p), Gate("XCP4", "GATE", p), Contact("X4"), Gate("XTP4", "EB4", p),
            Contact("DD4"), Gate("XDP4", "D", p), Contact("VPWR")]


def strip_length(rules, items):
    """Length of an island holding items, as Cell.island draws it."""
    total, previous = 0.0, None
    for item in items:
        if isinstance(item, Contact):
            total += (rules["licon.spacing.gate"] if previous else rules["licon.enclosure.diff"]) + rules["licon.size"]
        else:
            total += item.length + (rules["poly.extension.diff"] if previous is None else
                                    rules["licon.spacing.gate"] if isinstance(previous, Contact) else
                                    rules["poly.spacing"])
        previous = item
    return total + (rules["licon.enclosure.diff"] if isinstance(previous, Contact) else rules["poly.extension.diff"])


def up(value):
    return snap(GRID * math.ceil(value / GRID - 1e-6))


def build(rules):
    nfet, pfet = rules.devices["storage_nfet"], rules.devices["storage_pfet"]
    n, p, width = nfet["length"], pfet["length"], nfet["width"]
    if pfet["width"] != width:
        raise ValueError("DLRTP_DICE folds its p strips, which it draws as wide as its n strips")
    cell = Cell("DLRTP_DICE", SITES, rules)
    cell.template()
    cell.well_pins()
    half = rules["licon.size"] / 2
    spacing, pair = rules["diff.spacing"], rules.hardening["pair_spacing"]
    pad_half = half + rules["licon.enclosure.poly"]

    # rows
    # The upper p strip sits against the rail clearance, its gate contacts below it; the lower strip keeps
    # its gate end caps poly.spacing from those contacts and takes its own contacts below it.
    n_bottom = cell.rail_clearance()
    upper_bottom = snap(cell.height - cell.rail_clearance() - width)
    middle = snap(upper_bottom - rules["licon.poly.spacing.pdiff"] - half)
    lower_top = snap(middle - pad_half - rules["poly.spacing"] - rules["poly.endcap"])
    lower_bottom = snap(lower_top - width)
    if lower_bottom < rules.nwell_edge + rules["nwell.enclosure.pdiff"] - 1e-9:
        raise ValueError(f"{cell.name}: the lower p strip at {lower_bottom:g} leaves the n-well")
    n_pads = snap(n_bottom + width + rules["licon.poly.spacing.diff"] + half)
    lower_pads = snap(lower_bottom - rules["licon.poly.spacing.pdiff"] - half)
    # the n gate contacts stand upright, so they can move along the strip
    upright_half = half + rules["licon.enclosure.poly.end"]
    bus = (snap(n_pads + upright_half + rules["poly.spacing"]), snap(lower_pads - pad_half - rules["poly.spacing"]))
    if bus[1] - bus[0] < rules["poly.width"] - 1e-9:
        raise ValueError(f"{cell.name}: no room for the RESET_B bus between the rows of gate contacts")

    # along x
    # An n strip and a lower p strip must clear pair_spacing diagonally, which takes this much along x,
    # and a strip of one p row and one of the other likewise. G1's and G3's nfets stand upright, their
    # channels along y and their gate contacts in the gap between them.
    lengths = {}

    def length(name, items):
        lengths[name] = snap(strip_length(rules, items))
        return lengths[name]

    def clearing(below, above):
        return up(math.sqrt(max(pair * pair - (above - below) ** 2, 0.0)))

    upright_top = snap(n_bottom + length("N1", n_g1(n)))
    length("N3", n_g3(n))
    diagonal = clearing(n_bottom + width, lower_bottom)
    upright_diagonal = clearing(upright_top, lower_bottom)
    across = clearing(lower_top, upper_bottom)
    margin = rules.diff_margin
    x2n = margin
    x1n = snap(x2n + length("N2", n_g2(n)) + spacing)
    x3n = snap(x1n + width + pair)
    x4n = snap(x3n + width + spacing)
    x2u = margin
    x1p = snap(x2u + length("P2U", p_g2_upper(p)) + spacing)
    x3p = snap(x1p + length("P1", p_g1(p)) + pair)
    x4u = snap(x3p + length("P3", p_g3(p)) + spacing)
    x2l = margin
    length("P2L", p_g2_lower(p))
    length("P4L", p_g4_lower(p))
    if x2l + lengths["P2L"] > x3n - upright_diagonal + 1e-9:
        raise ValueError(f"{cell.name}: G2's lower p strip comes within pair_spacing of G3's n strip")
    right = max(x4n + length("N4", n_g4(n)), x4u + length("P4U", p_g4_upper(p)))
    if right > cell.width - margin + 1e-9:
        raise ValueError(f"{cell.name}: the strips reach {right:g} um, past {cell.width - margin:g} of {SITES} sites")
    lengths["N1"] = lengths["N3"] = width

    # spread the strips over the width
    starts = {"N2": x2n, "N1": x1n, "N3": x3n, "N4": x4n, "P2U": x2u, "P1": x1p, "P3": x3p, "P4U": x4u}
    for row in (("N2", "N1", "N3", "N4"), ("P2U", "P1", "P3", "P4U")):
        last = row[-1]
        share = (cell.width - margin - (starts[last] + lengths[last])) / (len(row) - 1)
        for index, name in enumerate(row[1:], start=1):
            starts[name] = snap(GRID * math.floor((starts[name] + index * share) / GRID + 1e-6))
    x2n, x1n, x3n, x4n = (starts[name] for name in ("N2", "N1", "N3", "N4"))
    x2u, x1p, x3p, x4u = (starts[name] for name in ("P2U", "P1", "P3", "P4U"))

    x4l = snap(max(x1n + width + upright_diagonal, x2l + lengths["P2L"] + pair, x2u + lengths["P2U"] + across)
               + P4L_SHIFT)
    if x4l + lengths["P4L"] > cell.width - margin + 1e-9:
        raise ValueError(f"{cell.name}: G4's lower p strip reaches past {cell.width - margin:g} of {SITES} sites")

    islands = [
        cell.island("N2", "n", x2n, n_bottom, width, n_g2(n), device="storage_nfet"),
        cell.island("N1", "n", x1n, n_bottom, width, n_g1(n), channel="y", device="storage_nfet"),
        cell.island("N3", "n", x3n, n_bottom, width, n_g3(n), channel="y", device="storage_nfet"),
        cell.island("N4", "n", x4n, n_bottom, width, n_g4(n), device="storage_nfet"),
        cell.island("P2L", "p", x2l, lower_bottom, width, p_g2_lower(p), device="storage_pfet"),
        cell.island("P4L", "p", x4l, lower_bottom, width, p_g4_lower(p), device="storage_pfet"),
        cell.island("P2U", "p", x2u, upper_bottom, width, p_g2_upper(p), device="storage_pfet"),
        cell.island("P1", "p", x1p, upper_bottom, width, p_g1(p), device="storage_pfet"),
        cell.island("P3", "p", x3p, upper_bottom, width, p_g3(p), device="storage_pfet"),
        cell.island("P4U", "p", x4u, upper_bottom, width, p_g4_upper(p), device="storage_pfet"),
    ]

    # tracks: one over each row of contacts and of gate contacts, and one in each wider gap
    def contact_track(island):
        return snap(island.box[3] - rules["licon.enclosure.diff.end"] - half if island.kind == "n" else
                    island.box[1] + rules["licon.enclosure.diff.end"] + half)

    tracks = [contact_track(islands[0]), n_pads, snap(sum(bus) / 2), lower_pads, snap((lower_bottom + lower_top) / 2),
              snap((snap((lower_bottom + lower_top) / 2) + middle) / 2), middle, contact_track(islands[-1]), cell.height]
    router = Router(cell, tracks, metals=("met1", "met2"), prices=MET2_PRICES)

    # met2 keeps off the rails, where the block's power grid drops its via stacks
    reach = rules.rail_width / 2 + rules["met2.spacing"] + rules["via.size"] / 2 + rules["met2.enclosure.via.end"]
    router.keep_out("met2", (0, -reach, cell.width, reach))
    router.keep_out("met2", (0, cell.height - reach, cell.width, cell.height + reach))
    router.add_islands(islands, skip=("RESET_B",), upright=("n",), sides={"N1": 1, "N3": -1})

    # RESET_B bus
    reset = [device for device in cell.devices if device.gate_net == "RESET_B"]
    for device in reset:
        cell.gate_poly(device.name, low=bus[0], high=bus[1])
    cell.rect("poly", min(d.gate[0] for d in reset), bus[0], max(d.gate[2] for d in reset), bus[1], "RESET_B")

    # pins
    # D, RESET_B and GATE stand in the gap between G1 and G3, above the bus, where no strip and no gate
    # contact lies; RESET_B's pin meets its bus contact there through li. Q stands by its contacts at the
    # left end. Each pin keeps met1 and met2 clear above its middle for the block's router.
    pitch, column, grid_y = rules.pin_x_pitch, rules.pin_x_offset, rules.pin_y_pitch
    low_x = cell.islands["N1"].box[2] + rules["licon.poly.spacing.diff"] + rules["licon.size"]
    high_x = cell.islands["N3"].box[0] - rules["licon.poly.spacing.diff"] - rules["licon.size"]
    columns = [snap(column + k * pitch) for k in range(SITES) if low_x <= column + k * pitch <= high_x]
    if len(columns) < 3:
        raise ValueError(f"{cell.name}: the gap between G1 and G3 holds {len(columns)} pin columns, not 3")
    gap_y = snap(grid_y * math.ceil((bus[1] + grid_y + rules["li.spacing"]) / grid_y))
    q_y = snap(grid_y * round((bus[0] + bus[1]) / 2 / grid_y))
    places = {"D": (columns[0], gap_y, "INPUT", "SIGNAL"),
              "RESET_B": (columns[len(columns) // 2], gap_y, "INPUT", "SIGNAL"),
              "GATE": (columns[-1], gap_y, "INPUT", "CLOCK"), "Q": (column, q_y, "OUTPUT", "SIGNAL")}
    via = (rules["via.size"] / 2 + rules["met2.enclosure.via.end"], rules["via.size"] / 2 + rules["met2.enclosure.via"])
    for net, (x, y, direction, use) in places.items():
        marker = cell.pin(net, x, y, direction, use=use)
        if net == "RESET_B":
            pad = cell.poly_contact(net, x, snap((bus[0] + bus[1]) / 2))
            cell.wire(net, marker[0], pad[1], marker[2], marker[1])
        else:
            router.add(net, x, marker[1], marker[3])
        for layer in ("met1", "met2"):
            router.keep_out(layer, (x - via[0], y - via[1], x + via[0], y + via[1]))

    cell.close_gaps("npc", "npc.spacing")
    router.route()
    return cell
