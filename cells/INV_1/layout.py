from unflipped_rows.layout.cell import Cell, Contact, Gate, snap

SITES = 3


def build(rules):
    nfet, pfet = rules.devices["nfet"], rules.devices["pfet"]
    pitch, column = rules.pin_x_pitch, rules.pin_x_offset
    cell = Cell("INV_1", SITES, rules)
    cell.template()
    cell.well_pins()

    # Both channels run along y, so the long pfet gate costs height, which the row has to spare. The
    # islands keep room for a gate end cap on the left and for the poly spine on the right.
    left = snap(rules["poly.spacing"] / 2 + rules["poly.endcap"])
    low = cell.island("N0", "n", left, rules.diff_margin, nfet["width"],
                      [Contact("VGND"), Gate("XMN", "A", nfet["length"]), Contact("Y")], channel="y")
    p_bottom = snap(rules.nwell_edge + rules["nwell.enclosure.pdiff"])
    high = cell.island("P0", "p", left, p_bottom, pfet["width"],
                       [Contact("Y"), Gate("XMP", "A", pfet["length"]), Contact("VPWR")], channel="y")

    # supply straps
    strap = low.contact_li[0]
    cell.wire("VGND", strap[0], 0, strap[2], strap[3])
    strap = high.contact_li[1]
    cell.wire("VPWR", strap[0], strap[1], strap[2], cell.height)

    # gate spine and input contact
    half = rules["licon.size"] / 2
    spine = snap(max(low.box[2], high.box[2]) + rules["poly.spacing.diff"])
    spine_right = spine + rules["poly.width"]
    cell.gate_poly("XMN", high=spine_right)
    cell.gate_poly("XMP", high=spine_right)
    n_gate, p_gate = cell.device("XMN").gate, cell.device("XMP").gate
    cell.rect("poly", spine, n_gate[1], spine_right, p_gate[3], "A")
    input_column = column + (SITES - 1) * pitch
    contact_x = snap(cell.width - rules["npc.spacing"] / 2 - rules["npc.enclosure.licon"] - half)
    contact_y = snap(low.box[3] + rules["licon.poly.spacing.diff"] + half)
    pad = cell.poly_contact("A", contact_x, contact_y)
    pin_y = rules.pin_y_pitch * round(contact_y / rules.pin_y_pitch)
    marker = cell.pin("A", input_column, pin_y, "INPUT")
    cell.wire("A", pad[0], min(pad[1], marker[1]), marker[2], max(pad[3], marker[3]))

    # output
    drain_n, drain_p = low.contact_li[1], high.contact_li[0]
    marker = cell.pin("Y", column, pin_y, "OUTPUT")
    cell.wire("Y", marker[0], drain_n[1], marker[2], drain_p[3])
    cell.wire("Y", marker[0], drain_n[1], drain_n[2], drain_n[3])
    return cell
