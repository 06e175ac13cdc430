from unflipped_rows.layout.cell import Cell, snap


def build(rules):
    cell = Cell("TAP", 1, rules, kind="welltap")
    cell.template(implants="bands")

    size = rules["licon.size"]
    enclosure = rules["implant.enclosure.diff"]
    x = rules.pin_x_offset
    length = snap(rules["tap.area"] / size)
    floor = snap(rules.implant_overhang + enclosure)

    # substrate tie
    bottom, top = floor, floor + length
    cell.rect("tap", x - size / 2, bottom, x + size / 2, top, "VGND")
    cell.rect("psdm", 0, rules.implant_overhang, cell.width, top + enclosure)
    cell.rect("nsdm", 0, top + enclosure, cell.width, rules.implant_edge)
    middle = (bottom + top) / 2
    cell.rect("licon1", x - size / 2, middle - size / 2, x + size / 2, middle + size / 2, "VGND")
    cell.wire("VGND", x - size / 2, 0, x + size / 2, middle + size / 2 + rules["li.enclosure.licon.end"])

    # well tie
    bottom, top = cell.height - floor - length, cell.height - floor
    cell.rect("tap", x - size / 2, bottom, x + size / 2, top, "VPWR")
    cell.rect("nsdm", 0, bottom - enclosure, cell.width, cell.height - rules.implant_overhang)
    cell.rect("psdm", 0, rules.implant_edge, cell.width, bottom - enclosure)
    middle = (bottom + top) / 2
    cell.rect("licon1", x - size / 2, middle - size / 2, x + size / 2, middle + size / 2, "VPWR")
    cell.wire("VPWR", x - size / 2, middle - size / 2 - rules["li.enclosure.licon.end"], x + size / 2, cell.height)
    return cell
