"""Liberty libraries written from the characteriser's results, one per corner."""

import argparse
import json
import math
import pathlib
import re
import sys

from unflipped_rows.characterise import cell as cell_model
from unflipped_rows.views.lef import ViewError, environment

ROOT = pathlib.Path(__file__).resolve().parents[2]
PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
LIBRARY = "unflipped_rows__{corner}"
CONSTRAINT_TABLES = {"setup_falling": {"rise_constraint", "fall_constraint"},
                     "hold_falling": {"rise_constraint", "fall_constraint"},
                     "recovery_falling": {"rise_constraint"}, "removal_falling": {"rise_constraint"},
                     "min_pulse_width": {"rise_constraint", "fall_constraint"}}


def _scaled(value, scale):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ViewError(f"{value!r} is not a finite number")
    return f"{value * scale:.6g}"


def _rows(table, scale):
    if not table or not all(isinstance(row, list) and len(row) == len(table[0]) for row in table):
        raise ViewError("a table is not rectangular")
    return ", \\\n            ".join('"' + ", ".join(_scaled(value, scale) for value in row) + '"' for row in table)


def liberty_environment():
    env = environment()
    env.filters["number"] = lambda value: _scaled(value, 1)
    env.filters["ns"] = lambda value: _scaled(value, 1e9)
    env.filters["pf"] = lambda value: _scaled(value, 1e12)
    env.filters["pw"] = lambda value: _scaled(value, 1e12)
    env.filters["join_ns"] = lambda values: ", ".join(_scaled(value, 1e9) for value in values)
    env.filters["join_pf"] = lambda values: ", ".join(_scaled(value, 1e12) for value in values)
    env.filters["rows_ns"] = lambda table: _rows(table, 1e9)
    env.filters["rows_pj"] = lambda table: _rows(table, 1e12)
    env.filters["line_ns"] = lambda values: _rows([values], 1e9)
    return env


def lef_area(path, name):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ViewError(f"{path}: {error.strerror}") from None
    found = re.search(rf"MACRO {re.escape(name)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not found:
        raise ViewError(f"{path}: no SIZE for {name}")
    return round(float(found[1]) * float(found[2]), 6)


def read_result(path):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise ViewError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ViewError(f"{path}: {error}") from None


def cell_view(model, result, area):
    view = {"name": model.name, "area": area, "physical": model.physical,
            "pg_pins": [{"name": port, "type": PG_TYPES[port]} for port in sorted(model.supplies)],
            "inputs": [], "outputs": [], "latch": None}
    if model.physical:
        return view
    try:
        leakage = result["leakage"]
        view["leakage"] = leakage
        view["leakage_mean"] = sum(state["watts"] for state in leakage) / len(leakage)
        for pin in model.inputs:
            charges = result["capacitance"][pin]
            view["inputs"].append({"name": pin, "rise": charges["rise"], "fall": charges["fall"],
                                   "capacitance": max(charges["rise"], charges["fall"]), "constraints": [],
                                   "clock": False})
        for pin, (text, _) in model.outputs.items():
            arcs = [dict(arc, type=arc.get("type", "combinational")) for arc in result["arcs"] if arc["pin"] == pin]
            for arc in arcs:
                wanted = {f"{kind}" for edge in ("rise", "fall")
                          for kind in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power")}
                missing = wanted - set(arc["tables"])
                if missing:
                    raise ViewError(f"{model.name}: arc {arc['related']} to {pin} lacks {sorted(missing)}")
            view["outputs"].append({"name": pin, "function": text, "arcs": arcs})
        if model.sequential:
            view["latch"] = model.latch
            constraints = result["constraints"]
            for entry in constraints:
                wanted = CONSTRAINT_TABLES.get(entry["type"])
                if wanted is None:
                    raise ViewError(f"{model.name}: constraint type {entry['type']!r} is not one the writer knows")
                kinds = set(entry["tables"])
                if not kinds or not kinds <= wanted:
                    raise ViewError(f"{model.name}: {entry['type']} of {entry['pin']} has tables {sorted(kinds)}")
            for pin in view["inputs"]:
                pin["constraints"] = [entry for entry in constraints if entry["pin"] == pin["name"]]
                pin["clock"] = pin["name"] == model.latch["enable"]
    except (KeyError, TypeError, ZeroDivisionError) as error:
        raise ViewError(f"{model.name}: the characteriser's result lacks {error}") from None
    return view


def library_text(corner_name, models, results, areas):
    index = None
    cells = []
    corner = None
    for model in models:
        result = results[model.name]
        if result.get("corner", {}).get("name") != corner_name:
            raise ViewError(f"{model.name}: result is for corner {result.get('corner')}, not {corner_name}")
        corner = result["corner"]
        if not model.physical:
            shared = {key: result["index"][key] for key in ("slew", "load")}
            if index is None:
                index = dict(shared)
            elif shared != {key: index[key] for key in ("slew", "load")}:
                raise ViewError(f"{model.name}: its index differs from the library's")
            if "constraint" in result["index"]:
                if index.setdefault("constraint", result["index"]["constraint"]) != result["index"]["constraint"]:
                    raise ViewError(f"{model.name}: its constraint index differs from the library's")
        cells.append(cell_view(model, result, areas[model.name]))
    if index is None:
        raise ViewError(f"no characterised logic cell at {corner_name}")
    return liberty_environment().get_template("library.lib.j2").render(
        library=LIBRARY.format(corner=corner_name), corner=corner, index=index, template_name="5x5",
        max_transition=index["slew"][-1], cells=cells)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m unflipped_rows.views.liberty")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--results", default=str(ROOT / "build" / "char"))
    parser.add_argument("--lef", default=str(ROOT / "build" / "lef"))
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"))
    options = parser.parse_args(argv)
    models = [cell_model.load(name) for name in options.cells]
    areas = {model.name: lef_area(pathlib.Path(options.lef) / f"{model.name}.lef", model.name) for model in models}
    out = pathlib.Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in options.corners:
        results = {model.name: read_result(pathlib.Path(options.results) / corner / f"{model.name}.json") for model in models}
        path = out / f"{LIBRARY.format(corner=corner)}.lib"
        path.write_text(library_text(corner, models, results, areas))
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ViewError, cell_model.CellError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        sys.exit(2)
