import math

from unflipped_rows.layout.cell import Cell, Contact, Gate, snap


def build(rules):
    nfet, pfet = rules.devices["nfet"], rules.devices["pfet"]
    margin = rules.diff_margin
    cell = Cell("INV_1", 4, rules)
    cell.template()
    cell.well_pins()

    # devices
    floor = cell.rail_clearance()
    low = cell.island("N0", "n", margin, floor, nfet["width"],
                      [Contact("VGND"), Gate("XMN", "A", nfet["length"]), Contact("Y")])
    high = cell.island("P0", "p", margin, cell.height - floor - pfet["width"], pfet["width"],
                       [Contact("VPWR"), Gate("XMP", "A", pfet["length"]), Contact("Y")])

    # supply straps
    _, left, right = low.columns[0]
    cell.wire("VGND", left, 0, right, low.box[3])
    _, left, right = high.columns[0]
    cell.wire("VPWR", left, high.box[1], right, cell.height)

    # input
    middle = rules.pin_y_pitch * 6
    drain_left = min(low.columns[1][1], high.columns[1][1])
    contact_x = snap(drain_left - rules["li.spacing"] - rules["licon.size"] / 2)
    cell.gate_poly("XMN", up=middle)
    cell.gate_poly("XMP", down=middle)
    pad = cell.poly_contact("A", contact_x, middle)
    cell.pin("A", rules.pin_x_offset, middle, "INPUT")
    cell.wire("A", rules.pin_x_offset, pad[1], pad[2], pad[3])

    # output
    _, n_left, n_right = low.columns[1]
    _, p_left, p_right = high.columns[1]
    column_x = max(n_left, p_left) + rules["licon.size"] / 2
    pin_x = rules.pin_x_offset + rules.pin_x_pitch * math.ceil((column_x - rules.pin_x_offset) / rules.pin_x_pitch - 1e-6)
    marker = cell.pin("Y", pin_x, middle, "OUTPUT")
    cell.wire("Y", n_left, low.box[1], n_right, marker[1])
    cell.wire("Y", p_left, marker[3], p_right, high.box[3])
    cell.wire("Y", min(n_left, p_left), marker[1], max(n_right, p_right, marker[2]), marker[3])
    return cell
