import math

from unflipped_rows.layout.cell import GRID, Cell, Contact, Gate, snap
from unflipped_rows.layout.route import Router

SITES = 108

# The n islands are shorter than the p islands; the gaps between them spread the n row over the cell, which
# puts every sensitive pair 7.8 um or more apart, and keep the second n tie within reach of N3.
N_GAP = 2.5

# Pins sit in the first four columns, clear of every island, so the block's router reaches them from met1.
PINS = (("D", "INPUT"), ("GATE", "INPUT"), ("RESET_B", "INPUT"), ("Q", "OUTPUT"))

# Along x the n islands run G1 G2 G3 G4 and the p islands G2 G3 G4 G1, so that every sensitive pair lies two
# island pitches apart (architecture, "DICE latch"). Each island is one strip in Euler order: shared
# diffusion without a contact joins each series pair.


def n_buffered(i, n, below):
    """G1 and G3: data buffer and reset nfet."""
    x = f"X{i}"
    return [Contact(f"DN{i}"), Gate(f"XIN{i}", "D", n), Contact("VGND"), Gate(f"XGN{i}", "GATE", n, 1),
            Contact(f"GB{i}"), Gate(f"XGN{i}", "GATE", n, 2), Contact("VGND"), Gate(f"XRN{i}", "RESET_B", n, 1),
            Contact(f"RST{i}"), Gate(f"XRN{i}", "RESET_B", n, 2), Contact("VGND"), Gate(f"XDN{i}", f"DN{i}", n),
            Contact(f"DD{i}"), Gate(f"XTNA{i}", "GATE", n), Gate(f"XTNB{i}", "RESET_B", n), Contact(x),
            Gate(f"XRS{i}", f"RST{i}", n), Contact("VGND"), Gate(f"XSN{i}", below, n),
            Gate(f"XCNR{i}", "RESET_B", n), Gate(f"XCNG{i}", f"GB{i}", n), Contact(x)]


def p_buffered(i, p, above):
    x = f"X{i}"
    return [Contact(f"RST{i}"), Gate(f"XRP{i}", "RESET_B", p), Contact("VPWR"), Gate(f"XGP{i}", "GATE", p, 1),
            Contact(f"GB{i}"), Gate(f"XGP{i}", "GATE", p, 2), Contact("VPWR"), Gate(f"XSP{i}", above, p),
            Gate(f"XCPR{i}", f"RST{i}", p), Gate(f"XCPG{i}", "GATE", p), Contact(x), Gate(f"XTPB{i}", f"RST{i}", p),
            Gate(f"XTPA{i}", f"GB{i}", p), Contact(f"DD{i}"), Gate(f"XDP{i}", f"DN{i}", p), Contact("VPWR"),
            Gate(f"XIP{i}", "D", p), Contact(f"DN{i}")]


def n_g2(n):
    return [Contact("RST2"), Gate("XRN2", "RESET_B", n), Contact("VGND"), Gate("XGN2", "GATE", n, 1),
            Contact("GB2"), Gate("XGN2", "GATE", n, 2), Contact("VGND"), Gate("XDN2", "D", n), Contact("DD2"),
            Gate("XTNA2", "GATE", n), Gate("XTNB2", "RESET_B", n), Contact("X2"), Gate("XCNG2", "GB2", n),
            Gate("XCNR2", "RESET_B", n), Gate("XSN2", "X3", n), Contact("VGND"), Gate("XQN", "X2", n), Contact("Q")]


def p_g2(p):
    return [Contact("RST2"), Gate("XRP2", "RESET_B", p), Contact("VPWR"), Gate("XGP2", "GATE", p, 1),
            Contact("GB2"), Gate("XGP2", "GATE", p, 2), Contact("VPWR"), Gate("XRS2", "RESET_B", p, 1),
            Contact("X2"), Gate("XRS2", "RESET_B", p, 2), Contact("VPWR"), Gate("XDP2", "D", p), Contact("DD2"),
            Gate("XTPA2", "GB2", p), Gate("XTPB2", "RST2", p), Contact("X2"), Gate("XCPG2", "GATE", p),
            Gate("XCPR2", "RST2", p), Gate("XSP2", "X1", p), Contact("VPWR"), Gate("XQP", "X2", p), Contact("Q")]


def n_g4(n):
    return [Contact("GB4"), Gate("XGN4", "GATE", n), Contact("VGND"), Gate("XDN4", "D", n), Contact("DD4"),
            Gate("XTNA4", "GATE", n), Gate("XTNB4", "RESET_B", n), Contact("X4"), Gate("XCNG4", "GB4", n),
            Gate("XCNR4", "RESET_B", n), Gate("XSN4", "X1", n), Contact("VGND"), Gate("XRN4", "RESET_B", n),
            Contact("RST4")]


def p_g4(p):
    return [Contact("RST4"), Gate("XRP4", "RESET_B", p), Contact("VPWR"), Gate("XGP4", "GATE", p, 1),
            Contact("GB4"), Gate("XGP4", "GATE", p, 2), Contact("VPWR"), Gate("XDP4", "D", p), Contact("DD4"),
            Gate("XTPA4", "GB4", p), Gate("XTPB4", "RST4", p), Contact("X4"), Gate("XCPG4", "GATE", p),
            Gate("XCPR4", "RST4", p), Gate("XSP4", "X3", p), Contact("VPWR"), Gate("XRS4", "RESET_B", p),
            Contact("X4")]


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


def build(rules):
    nfet, pfet = rules.devices["nfet"], rules.devices["pfet"]
    n, p = nfet["length"], pfet["length"]
    pitch, column = rules.pin_x_pitch, rules.pin_x_offset
    cell = Cell("DLRTP_DICE", SITES, rules)
    cell.template()

    n_rows = [("N1", n_buffered(1, n, "X2")), ("N2", n_g2(n)), ("N3", n_buffered(3, n, "X4")), ("N4", n_g4(n))]
    p_rows = [("P2", p_g2(p)), ("P3", p_buffered(3, p, "X2")), ("P4", p_g4(p)), ("P1", p_buffered(1, p, "X4"))]

    # Islands, with a well tie after the first and third of each row. The ties put every diffusion of the
    # cell within latchup.tap_distance of a tap of its own well, so the cell needs no TAP beside it.
    tie = snap(2 * (rules["diff.spacing"] + rules["licon.size"] / 2) + 2 * GRID)
    start = snap(column + len(PINS) * pitch)
    end = cell.width - rules.diff_margin
    p_free = end - start - sum(strip_length(rules, items) for _, items in p_rows) - 2 * tie
    p_gaps = (tie, snap(GRID * math.floor(p_free / GRID)), tie)
    n_gaps = (tie, N_GAP, N_GAP, tie)
    n_bottom = cell.rail_clearance()
    p_bottom = snap(cell.height - cell.rail_clearance() - pfet["width"])
    islands = []
    for rows, kind, bottom, width, gaps, net in ((n_rows, "n", n_bottom, nfet["width"], n_gaps, "VGND"),
                                                 (p_rows, "p", p_bottom, pfet["width"], p_gaps, "VPWR")):
        x = start
        for (name, items), gap in zip(rows, gaps + (0,)):
            islands.append(cell.island(name, kind, x, bottom, width, items))
            x = snap(x + strip_length(rules, items) + gap)
            if gap == tie:
                cell.well_tie(net, snap(x - tie / 2))
    if p_gaps[1] < rules["diff.spacing"] - 1e-9:
        raise ValueError(f"{cell.name}: {SITES} sites leave {p_gaps[1]:g} um between islands P3 and P4")

    # Tracks at the pin pitch, half a pitch off the rails as in the row. met1 wires run on the first and last,
    # pads start one further in. met2 keeps off the rails, where the block's power grid drops its vias.
    pitch_y, half = rules.pin_y_pitch, rules["met1.width"] / 2
    first = snap(rules.rail_width / 2 + rules["met1.spacing"] + half)
    tracks = [snap(first + k * pitch_y) for k in range(int((cell.height - 2 * first) / pitch_y + 1e-9) + 1)]
    router = Router(cell, tracks)

    router.add_islands(islands)

    # pins
    pin_y = rules.pin_y_pitch * round(cell.height / 2 / rules.pin_y_pitch)
    for index, (net, direction) in enumerate(PINS):
        marker = cell.pin(net, column + index * pitch, pin_y, direction)
        router.add(net, column + index * pitch, marker[1], marker[3])

    router.route()
    return cell
