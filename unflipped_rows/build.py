"""Build every cell's GDS, placement record and LEF from its layout.py."""

import argparse
import importlib.util
import pathlib
import sys

from unflipped_rows import rules as rule_table
from unflipped_rows.layout import record, template
from unflipped_rows.views import lef

ROOT = rule_table.ROOT
CELLS = ROOT / "cells"


def cell_names():
    return sorted(path.parent.name for path in CELLS.glob("*/layout.py"))


def load_layout(name):
    path = CELLS / name / "layout.py"
    if not path.exists():
        raise FileNotFoundError(f"{path} does not exist")
    spec = importlib.util.spec_from_file_location(f"cells.{name}.layout", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build_cell(name, rules, out):
    cell = load_layout(name).build(rules)
    if cell.name != name:
        raise ValueError(f"cells/{name}/layout.py draws a cell named {cell.name}")
    schematic = CELLS / name / f"{name}.spice"
    gds = out / "gds" / f"{name}.gds"
    cell.write_gds(gds)
    drawn = template.check(gds, name, rules)
    placement = out / "gds" / f"{name}.placement.json"
    record.write(cell, placement)
    record.check(record.read(placement, name), drawn, rules, schematic, name)
    (out / "lef" / f"{name}.lef").write_text(lef.cell_lef(cell, schematic))
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m unflipped_rows.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: every cell)")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--rules", default=str(rule_table.TABLE))
    options = parser.parse_args(argv)

    rules = rule_table.load(options.rules)
    out = pathlib.Path(options.out)
    for folder in ("gds", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    (out / "lef" / f"{rules.site}.lef").write_text(lef.site_lef(rules))
    for name in options.cells or cell_names():
        cell = build_cell(name, rules, out)
        print(f"{name}: {cell.width:g} x {cell.height:g} um, {len(cell.devices)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
