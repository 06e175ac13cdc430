# KLayout: a routed DEF as GDS, with the drawn layouts of our cells in place of their LEF abstracts.
# klayout -b -r flow/platform/stream.py -rd in_def=D -rd lef=L -rd layer_map=M -rd cells_gds=G -rd out=O
import sys

import pya


def stream(def_path, lef_path, layer_map, cells_gds, out):
    cells = pya.Layout()
    cells.read(cells_gds)
    names = {cell.name for cell in cells.each_cell()}

    options = pya.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = layer_map
    config.lef_files = [lef_path]
    config.read_lef_with_def = False
    # 2: every macro from macro_layouts, none from its LEF abstract
    config.macro_resolution_mode = 2
    config.macro_layouts = [cells]
    layout = pya.Layout()
    layout.read(def_path, options)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{def_path} gives {len(tops)} top cells")
    top = tops[0]

    # every cell below the top is one of ours or a via
    faults = []
    for index in top.called_cells():
        cell = layout.cell(index)
        if cell.name in names:
            if cell.bbox().empty():
                faults.append(f"{cell.name} is empty")
        elif not cell.name.startswith("VIA_"):
            faults.append(f"{cell.name} is neither one of our cells nor a via")
    if faults:
        raise RuntimeError("; ".join(faults))

    clean = pya.Layout()
    clean.dbu = layout.dbu
    clean.create_cell(top.name).copy_tree(top)
    clean.write(out)
    return top.name


# in_def, lef, layer_map, cells_gds and out come from klayout -rd
try:
    written = stream(in_def, lef, layer_map, cells_gds, out)
except RuntimeError as error:
    print(f"stream: {error}", file=sys.stderr)
    sys.exit(1)
print(f"stream: wrote {written} to {out}")
