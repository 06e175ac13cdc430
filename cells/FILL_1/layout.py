from unflipped_rows.layout.cell import Cell


def build(rules):
    cell = Cell("FILL_1", 1, rules, kind="spacer")
    cell.template()
    cell.well_pins()
    return cell
