"""Timing views: each cell's functional model with a specify block taken from the typical corner's Liberty."""

import argparse
import pathlib
import re
import sys

from unflipped_rows.views.lef import ViewError
from unflipped_rows.views.liberty_reader import LibertyError, parse

ROOT = pathlib.Path(__file__).resolve().parents[2]

# Each path delay is the table entry at this (input slew, load) index: the middle of the grid.
POINT = (2, 2)
PATH_SYMBOL = {"positive_unate": "=>", "negative_unate": "=>", "non_unate": "*>"}
DELAY_TYPES = ("combinational", "rising_edge", "clear")
CHECK_TYPES = ("setup_falling", "hold_falling", "recovery_falling", "removal_falling", "min_pulse_width")
CHECK_POINT = 1

# The kit's supply ports, declared inout in a model's header under `ifdef USE_POWER_PINS as the kit's models have them.
# TAP keeps all four, as the kit's tap does, though its schematic has the rails alone.
POWER_MACRO = "USE_POWER_PINS"
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
DIRECTIONS = ("input", "output", "inout")


def _cell(library, name):
    try:
        return library.one("cell", name)
    except LibertyError:
        raise ViewError(f"no cell {name} in library {library.name}") from None


def path_delays(library, name, point=POINT):
    """[(related, pin, sense, type, rise, fall)] in the library's time unit, at the given table entry."""
    found = []
    for pin in _cell(library, name).all("pin"):
        for timing in pin.all("timing"):
            kind = timing.attributes.get("timing_type", "combinational")
            if kind not in DELAY_TYPES:
                continue
            related = timing.attributes.get("related_pin")
            sense = timing.attributes.get("timing_sense")
            if not related or sense not in PATH_SYMBOL:
                raise ViewError(f"{name}/{pin.name}: a timing group lacks related_pin or timing_sense")
            rise, fall = (timing.table(table) for table in ("cell_rise", "cell_fall"))
            i, j = point
            if i >= len(rise) or j >= len(rise[0]) or i >= len(fall) or j >= len(fall[0]):
                raise ViewError(f"{name}/{pin.name}: the tables have no entry {point}")
            found.append((related, pin.name, sense, kind, rise[i][j], fall[i][j]))
    return found


def timing_checks(library, name, point=CHECK_POINT):
    """{(pin, related, timing_type): value} at the middle of each constraint table, the larger of the rise
    and fall tables where both are given."""
    found = {}
    for pin in _cell(library, name).all("pin"):
        for timing in pin.all("timing"):
            kind = timing.attributes.get("timing_type", "combinational")
            if kind in DELAY_TYPES:
                continue
            if kind not in CHECK_TYPES:
                raise ViewError(f"{name}/{pin.name}: timing type {kind} is not one the view writer knows")
            related = timing.attributes.get("related_pin")
            values = []
            for table_kind in ("rise_constraint", "fall_constraint"):
                try:
                    table = timing.table(table_kind)
                except LibertyError:
                    continue
                row = table[point if len(table) > point else 0]
                values.append(row[point] if len(row) > point else row[0])
            if not related or not values:
                raise ViewError(f"{name}/{pin.name}: a {kind} group lacks related_pin or a table")
            found[(pin.name, related, kind)] = max(values)
    return found


def preprocess(text, defined, source):
    """The text with `ifdef, `ifndef, `else and `endif resolved for the macros in defined."""
    kept, taken = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        directive = words[0] if words else ""
        if directive in ("`ifdef", "`ifndef"):
            if len(words) < 2:
                raise ViewError(f"{source}, line {number}: {directive} names no macro")
            taken.append((words[1] in defined) == (directive == "`ifdef"))
        elif directive == "`elsif":
            raise ViewError(f"{source}, line {number}: `elsif is not supported")
        elif directive in ("`else", "`endif"):
            if not taken:
                raise ViewError(f"{source}, line {number}: {directive} without `ifdef")
            if directive == "`else":
                taken[-1] = not taken[-1]
            else:
                taken.pop()
        elif all(taken):
            kept.append(line)
    if taken:
        raise ViewError(f"{source}: an `ifdef has no `endif")
    return "\n".join(kept) + "\n"


def header_ports(text, name, source):
    """{port: direction} from the module's header, which must declare the directions (ANSI style)."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    header = re.search(rf"\bmodule\s+{re.escape(name)}\s*\((.*?)\)\s*;", text, re.S)
    if not header:
        raise ViewError(f"{source}: module {name} has no port list")
    ports, direction = {}, None
    if not header[1].strip():
        return ports
    for item in header[1].split(","):
        words = re.sub(r"\[[^]]*\]", " ", item).split()
        if words and words[0] in DIRECTIONS:
            direction, words = words[0], [word for word in words[1:] if word not in ("wire", "reg", "logic")]
        if direction is None or len(words) != 1:
            raise ViewError(f"{source}: module {name} must declare each port's direction in its header, not {item.strip()!r}")
        ports[words[0]] = direction
    return ports


def check_supplies(functional, name, source):
    """The cell's supply ports are inout under `ifdef USE_POWER_PINS and absent without it; the others agree."""
    powered = header_ports(preprocess(functional, {POWER_MACRO}, source), name, source)
    plain = header_ports(preprocess(functional, set(), source), name, source)
    missing = [port for port in SUPPLIES if powered.get(port) != "inout"]
    if missing:
        raise ViewError(f"{source}: with {POWER_MACRO} defined, {name} lacks the inout supply ports {', '.join(missing)}")
    left = [port for port in SUPPLIES if port in plain]
    if left:
        raise ViewError(f"{source}: {name} has {', '.join(left)} when {POWER_MACRO} is not defined")
    signals = {port: direction for port, direction in powered.items() if port not in SUPPLIES}
    if signals != plain:
        raise ViewError(f"{source}: {name} has other signal ports with {POWER_MACRO} ({signals}) than without ({plain})")


def timing_view(functional, name, library, source):
    text = functional
    ends = list(re.finditer(r"(?m)^\s*endmodule\b", text))
    if len(ends) != 1 or not re.search(rf"(?m)^\s*module\s+{re.escape(name)}\b", text):
        raise ViewError(f"{source}: not one module {name}")
    check_supplies(text, name, source)
    delays = path_delays(library, name)
    checks = timing_checks(library, name)
    header = f"// Generated by unflipped_rows.views.verilog from {source} and {library.name}.lib; do not edit.\n"
    if not delays:
        return header + text
    lines = ["", "    specify"]
    for related, pin, sense, kind, rise, fall in delays:
        if kind == "rising_edge":
            data = next((entry[0] for entry in checks if entry[1] == related and entry[2] == "setup_falling"), None)
            if data is None:
                raise ViewError(f"{name}: {related} opens {pin} but no pin has a setup against it")
            lines.append(f"        (posedge {related} => ({pin} +: {data})) = ({rise:.3f}, {fall:.3f});")
        else:
            lines.append(f"        ({related} {PATH_SYMBOL[sense]} {pin}) = ({rise:.3f}, {fall:.3f});")
    pairs = {}
    for (pin, related, kind), value in checks.items():
        pairs.setdefault((pin, related), {})[kind] = value
    for (pin, related), kinds in sorted(pairs.items()):
        if "setup_falling" in kinds or "hold_falling" in kinds:
            lines.append(f"        $setuphold(negedge {related}, {pin}, {kinds['setup_falling']:.3f}, "
                         f"{kinds['hold_falling']:.3f});")
        if "recovery_falling" in kinds or "removal_falling" in kinds:
            lines.append(f"        $recrem(posedge {pin}, negedge {related}, {kinds['recovery_falling']:.3f}, "
                         f"{kinds['removal_falling']:.3f});")
        if "min_pulse_width" in kinds:
            edge = "posedge" if pin == related and pin in [entry[1] for entry in checks if entry[2] == "setup_falling"] \
                else "negedge"
            lines.append(f"        $width({edge} {pin}, {kinds['min_pulse_width']:.3f});")
    lines += ["    endspecify"]
    cut = ends[0].start()
    return header + text[:cut].rstrip("\n") + "\n" + "\n".join(lines) + "\n" + text[cut:]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m unflipped_rows.views.verilog")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", required=True, help="the typical corner's Liberty file")
    parser.add_argument("--out", default=str(ROOT / "build" / "verilog"))
    options = parser.parse_args(argv)
    lib_path = pathlib.Path(options.lib)
    try:
        library = parse(lib_path.read_text())
    except OSError as error:
        raise ViewError(f"{lib_path}: {error.strerror}") from None
    if library.attributes.get("time_unit") != "1ns":
        raise ViewError(f"{lib_path}: time_unit is {library.attributes.get('time_unit')}, and the views are in ns")
    out = pathlib.Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in options.cells:
        source = pathlib.Path("cells") / name / f"{name}.v"
        functional = (ROOT / source).read_text()
        (out / f"{name}.v").write_text(timing_view(functional, name, library, source))
    print(f"wrote {len(options.cells)} timing views into {out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ViewError, LibertyError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        sys.exit(2)
