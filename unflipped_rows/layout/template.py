"""Holding a drawn cell to the row template, from its GDS."""

import gdstk

TOLERANCE = 0.0005


class TemplateError(ValueError):
    pass


def _near(a, b):
    return abs(a - b) < TOLERANCE


def _multiple(value, pitch, offset=0.0):
    steps = (value - offset) / pitch
    return abs(steps - round(steps)) * pitch < TOLERANCE


def _boxes(cell, pair):
    layer, datatype = pair
    found = []
    for polygon in cell.get_polygons(layer=layer, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((x0, y0, x1, y1))
    return found


def read_cell(path, name):
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise TemplateError(f"{path}: cannot read GDS ({error})") from None
    for cell in library.cells:
        if cell.name == name:
            return cell
    raise TemplateError(f"{path}: no cell {name}")


def faults(cell, rules):
    """Every way the cell departs from the template, as sentences."""
    found = []
    boundary = _boxes(cell, rules.layer("prboundary"))
    if len(boundary) != 1:
        return [f"{cell.name} has {len(boundary)} boundary rectangles, not one"]
    x0, y0, x1, y1 = boundary[0]
    layer, datatype = rules.layer("prboundary")
    outline, = cell.get_polygons(layer=layer, datatype=datatype)
    if abs(outline.area() - (x1 - x0) * (y1 - y0)) > TOLERANCE * (x1 - x0 + y1 - y0):
        return [f"{cell.name}: the boundary is not a rectangle"]
    width = x1 - x0
    if not (_near(x0, 0) and _near(y0, 0)):
        found.append(f"{cell.name}: the boundary starts at ({x0:g}, {y0:g}), not at the origin")
    if not _near(y1 - y0, rules.height):
        found.append(f"{cell.name}: height {y1 - y0:g} is not the row's {rules.height:g}")
    if not _multiple(width, rules.site_width) or width < rules.site_width - TOLERANCE:
        found.append(f"{cell.name}: width {width:g} is not a whole number of {rules.site_width:g} um sites")
    if boundary != _boxes(cell, rules.layer("standardc")):
        found.append(f"{cell.name}: areaid.standardc does not cover exactly the boundary")

    # rails
    half = rules.rail_width / 2
    rails = sorted((b[1], b[3]) for b in _boxes(cell, rules.layer("met1")) if _near(b[0], 0) and _near(b[2], width))
    wanted = [(-half, half), (rules.height - half, rules.height + half)]
    if len(rails) != 2 or not all(_near(a, c) and _near(b, d) for (a, b), (c, d) in zip(rails, wanted)):
        shown = ", ".join(f"{b - a:g} um at y = {(a + b) / 2:g}" for a, b in rails) or "none"
        found.append(f"{cell.name}: met1 rails are {shown}; the template has {rules.rail_width:g} um at y = 0 and {rules.height:g}")

    # pins
    for box in _boxes(cell, rules.layer("li1_pin")):
        x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        if not _multiple(x, rules.pin_x_pitch, rules.pin_x_offset) or not _multiple(y, rules.pin_y_pitch):
            found.append(f"{cell.name}: li1 pin centred at ({x:g}, {y:g}) is off the pin grid")
        if not _near(box[2] - box[0], rules.pin_width):
            found.append(f"{cell.name}: li1 pin at ({x:g}, {y:g}) is {box[2] - box[0]:g} um wide, not {rules.pin_width:g}")

    # wells and implants
    wells = _boxes(cell, rules.layer("nwell"))
    if not wells:
        found.append(f"{cell.name}: no nwell; the template has one from y = {rules.nwell_edge:g}")
    for box in wells:
        if not _near(box[1], rules.nwell_edge):
            found.append(f"{cell.name}: nwell edge at y = {box[1]:g}, not {rules.nwell_edge:g}")
        well = rules.nwell_overhang
        if not _near(box[3], rules.height + well) or not (_near(box[0], -well) and _near(box[2], width + well)):
            found.append(f"{cell.name}: nwell {box} does not span the cell up to the overhang")

    # implant edge: full-width nsdm below and psdm above, and no other edge close enough to meet it at a corner
    edge, spacing = rules.implant_edge, rules["implant.spacing"]
    nsdm, psdm = _boxes(cell, rules.layer("nsdm")), _boxes(cell, rules.layer("psdm"))
    for layer, boxes, side in (("nsdm", nsdm, 3), ("psdm", psdm, 1)):
        if not any(_near(box[side], edge) and _near(box[0], 0) and _near(box[2], width) for box in boxes):
            found.append(f"{cell.name}: no {layer} across the cell {'below' if side == 3 else 'above'} y = {edge:g}")
        near = sorted({round(y, 4) for box in boxes for y in (box[1], box[3])
                       if not _near(y, edge) and abs(y - edge) < spacing - TOLERANCE})
        if near:
            found.append(f"{cell.name}: {layer} edge at y = {near}, within implant.spacing of the edge at {edge:g}")
    return found


def check(path, name, rules):
    cell = read_cell(path, name)
    found = faults(cell, rules)
    if found:
        raise TemplateError("; ".join(found))
    return cell
