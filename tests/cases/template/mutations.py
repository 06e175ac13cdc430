"""Drawings of INV_1 that break the row template, one way each."""

import dataclasses


def _replace(cell, test, change):
    hits = 0
    for index, shape in enumerate(cell.shapes):
        if test(shape):
            cell.shapes[index] = dataclasses.replace(shape, box=change(shape.box))
            hits += 1
    assert hits, "the mutation found nothing to change"
    return cell


def fractional_width(cell):
    """Boundary and areaid end 0.1 um short of the third site."""
    cut = cell.width - 0.1
    return _replace(cell, lambda s: s.layer in ("prboundary", "standardc"),
                    lambda b: (b[0], b[1], cut, b[3]))


def pin_off_grid(cell):
    """The A pin marker moved 0.07 um right, off the li1 pin grid."""
    return _replace(cell, lambda s: s.layer == "li1_pin" and s.net == "A",
                    lambda b: (b[0] + 0.07, b[1], b[2] + 0.07, b[3]))


def thin_rail(cell):
    """VGND's met1 rail drawn 0.44 um wide."""
    return _replace(cell, lambda s: s.layer == "met1" and s.net == "VGND",
                    lambda b: (b[0], -0.22, b[2], 0.22))


def high_nwell(cell):
    """The n-well's lower edge one track higher than the template's."""
    return _replace(cell, lambda s: s.layer == "nwell",
                    lambda b: (b[0], b[1] + 0.34, b[2], b[3]))


def high_implant(cell):
    """nsdm and psdm meeting one track higher than the template's edge."""
    cell = _replace(cell, lambda s: s.layer == "nsdm", lambda b: (b[0], b[1], b[2], b[3] + 0.34))
    return _replace(cell, lambda s: s.layer == "psdm", lambda b: (b[0], b[1] + 0.34, b[2], b[3]))


def tap_open_middle(cell):
    """TAP as first drawn: no implant between its tie islands and the edge."""
    cell.shapes = [shape for shape in cell.shapes
                   if not (shape.layer in ("nsdm", "psdm") and 0.2 < shape.box[1] < 3.8 and 0.2 < shape.box[3] < 3.8)]
    return cell


def tap_inverted(cell):
    """TAP with its tie implants carried to the edge: psdm below it and nsdm above."""
    cell.shapes = [shape for shape in cell.shapes
                   if not (shape.layer in ("nsdm", "psdm") and 0.2 < shape.box[1] < 3.8 and 0.2 < shape.box[3] < 3.8)]
    cell.rect("psdm", 0, cell.rules.implant_overhang, cell.width, cell.rules.implant_edge)
    cell.rect("nsdm", 0, cell.rules.implant_edge, cell.width, cell.height - cell.rules.implant_overhang)
    return cell


def tap_island_near_edge(cell):
    """TAP's substrate-tie island reaching 0.375 um under the edge, just inside the implant spacing."""
    edge = cell.rules.implant_edge
    cell = _replace(cell, lambda s: s.layer == "psdm" and s.box[3] < edge - 0.1,
                    lambda b: (b[0], b[1], b[2], edge - 0.375))
    return _replace(cell, lambda s: s.layer == "nsdm" and s.box[3] == edge,
                    lambda b: (b[0], edge - 0.375, b[2], b[3]))


def _drop(cell, layer):
    kept = [shape for shape in cell.shapes if shape.layer != layer]
    assert len(kept) < len(cell.shapes), "the mutation found nothing to drop"
    cell.shapes = kept
    return cell


def no_boundary(cell):
    """The prBoundary rectangle left out."""
    return _drop(cell, "prboundary")


def no_nwell(cell):
    """The n-well left out."""
    return _drop(cell, "nwell")


def nudged_nwell(cell, offset):
    """The n-well's lower edge moved by offset um."""
    return _replace(cell, lambda s: s.layer == "nwell",
                    lambda b: (b[0], b[1] + offset, b[2], b[3]))
