"""Taps of a placed DEF, held to the latch-up bound row by row."""

import dataclasses
import pathlib
import re

from unflipped_rows import rules as rule_table

SECTIONS = {"COMPONENTS", "PINS", "NETS", "SPECIALNETS", "VIAS", "BLOCKAGES", "REGIONS", "GROUPS", "FILLS",
            "NONDEFAULTRULES", "PROPERTYDEFINITIONS", "STYLES", "SLOTS", "PINPROPERTIES", "SCANCHAINS"}
STATEMENTS = {"VERSION", "DIVIDERCHAR", "BUSBITCHARS", "DESIGN", "TECHNOLOGY", "UNITS", "DIEAREA", "ROW", "TRACKS",
              "GCELLGRID", "HISTORY"}
NUMBER = r"-?\d+"
ORIENTATIONS = ("N", "S", "E", "W", "FN", "FS", "FE", "FW")
ROW = re.compile(rf"^ROW (\S+) (\S+) ({NUMBER}) ({NUMBER}) ({'|'.join(ORIENTATIONS)})"
                 rf"(?: DO (\d+) BY (\d+)(?: STEP ({NUMBER}) ({NUMBER}))?)?$")
COMPONENT = re.compile(r"^- (\S+) ([^\s+]\S*)(.*)$")
PLACE = re.compile(rf"\+ (?:PLACED|FIXED|COVER) \( ({NUMBER}) ({NUMBER}) \) (\S+)")


class DefError(ValueError):
    pass


@dataclasses.dataclass
class Row:
    name: str
    x: int
    y: int
    end: int


@dataclasses.dataclass
class Placed:
    units: int
    rows: list
    components: list  # (name, master, x, y), x and y None where unplaced


def _statements(text):
    text = re.sub(r"#[^\n]*", "", text)
    # END lines carry no semicolon
    text = re.sub(r"^(\s*END \w+)\s*$", r"\1 ;", text, flags=re.M)
    return [" ".join(part.split()) for part in text.split(";")]


def read_def(text, source="DEF"):
    """Units, rows and components of a DEF; anything it cannot read is an error."""
    units, rows, components = None, [], []
    section, expected, ended = None, 0, False
    for number, statement in enumerate(_statements(text), 1):
        if not statement:
            continue
        words = statement.split()
        where = f"{source}, statement {number}"
        if ended:
            raise DefError(f"{where}: text after END DESIGN: {statement[:60]!r}")
        if section:
            if statement == f"END {section}":
                if section == "COMPONENTS" and len(components) != expected:
                    raise DefError(f"{where}: COMPONENTS promises {expected} and holds {len(components)}")
                section = None
            elif section == "COMPONENTS":
                found = COMPONENT.match(statement)
                if not found:
                    if len(words) >= 2 and words[0] == "-" and (len(words) == 2 or words[2].startswith("+")):
                        raise DefError(f"{where}: component {words[1]} has no master")
                    raise DefError(f"{where}: not a component: {statement[:60]!r}")
                name, master, rest = found.groups()
                place = PLACE.search(rest)
                if not place and re.search(r"\+ (PLACED|FIXED|COVER)\b", rest):
                    raise DefError(f"{where}: {name} has a placement that cannot be read")
                components.append((name, master, int(place[1]), int(place[2])) if place else (name, master, None, None))
            elif words[0] != "-" and not words[0].startswith("+") and section not in ("PROPERTYDEFINITIONS", "NONDEFAULTRULES", "STYLES"):
                raise DefError(f"{where}: not an entry of {section}: {statement[:60]!r}")
            continue
        keyword = words[0]
        if keyword in SECTIONS:
            counted = len(words) == 2 and words[1].isdigit()
            if not (counted or keyword == "PROPERTYDEFINITIONS" and len(words) == 1):
                raise DefError(f"{where}: {keyword} has no count: {statement[:60]!r}")
            section, expected = keyword, int(words[1]) if counted else 0
        elif keyword == "UNITS":
            if not re.fullmatch(r"UNITS DISTANCE MICRONS \d+", statement):
                raise DefError(f"{where}: units not understood: {statement!r}")
            units = int(words[3])
        elif keyword == "ROW":
            found = ROW.match(statement)
            if not found:
                placed = len(words) >= 5 and all(re.fullmatch(NUMBER, word) for word in words[3:5])
                if placed and (len(words) == 5 or words[5] not in ORIENTATIONS):
                    raise DefError(f"{where}: row {words[1]} has no orientation: {statement[:60]!r}")
                raise DefError(f"{where}: row not understood: {statement[:60]!r}")
            name, _, x, y, _, across, up, step, _ = found.groups()
            if up not in (None, "1"):
                raise DefError(f"{where}: row {name} is more than one site tall")
            if across is None or step is None:
                raise DefError(f"{where}: row {name} gives no count and step of sites")
            rows.append(Row(name, int(x), int(y), int(x) + int(across) * int(step)))
        elif statement == "END DESIGN":
            ended = True
        elif keyword not in STATEMENTS:
            raise DefError(f"{where}: not understood: {statement[:60]!r}")
    if section:
        raise DefError(f"{source}: {section} has no END")
    if not ended:
        raise DefError(f"{source}: no END DESIGN; the file is cut off")
    if units is None:
        raise DefError(f"{source}: no UNITS DISTANCE MICRONS")
    if not rows:
        raise DefError(f"{source}: no ROW")
    return Placed(units, rows, components)


def row_taps(placed, tap="TAP"):
    """The x of each row's taps in order, and the faults of taps that are not placed or lie in no row."""
    taps, faults = {row.name: [] for row in placed.rows}, []
    for name, master, x, y in placed.components:
        if master != tap:
            continue
        if x is None:
            faults.append(f"{name} is not placed")
            continue
        row = next((row for row in placed.rows if row.y == y and row.x <= x < row.end), None)
        if row is None:
            faults.append(f"{name} at ({x / placed.units:g}, {y / placed.units:g}) lies in no row")
        else:
            taps[row.name].append(x)
    return {name: sorted(xs) for name, xs in taps.items()}, faults


def largest_gaps(placed, tap="TAP"):
    """The largest distance in um between neighbouring taps of each row that has two taps or more."""
    taps, faults = row_taps(placed, tap)
    if faults:
        raise DefError("; ".join(faults))
    return {name: max(right - left for left, right in zip(xs, xs[1:])) / placed.units
            for name, xs in taps.items() if len(xs) > 1}


def check_taps(placed, rules, tap="TAP"):
    """Faults of the tap placement: each row's first and last tap within the latch-up bound of its ends,
    and no two neighbouring taps further apart than the tap pitch."""
    def to_dbu(um):
        return round(um * placed.units)

    bound = to_dbu(rules["latchup.tap_distance"])
    pitch = to_dbu(rule_table.tap_pitch_sites(rules) * rules.site_width)
    width = to_dbu(rules.site_width)  # TAP is one site
    taps, faults = row_taps(placed, tap)
    for row in placed.rows:
        xs = taps[row.name]
        if not xs:
            faults.append(f"row {row.name} has no {tap}")
            continue
        if xs[0] - row.x > bound:
            faults.append(f"row {row.name}: the first {tap} is {(xs[0] - row.x) / placed.units:g} um from the row's start, "
                          f"over {bound / placed.units:g} um")
        if row.end - (xs[-1] + width) > bound:
            faults.append(f"row {row.name}: the last {tap} ends {(row.end - xs[-1] - width) / placed.units:g} um before "
                          f"the row's end, over {bound / placed.units:g} um")
        for left, right in zip(xs, xs[1:]):
            if right - left > pitch:
                faults.append(f"row {row.name}: {tap} at {left / placed.units:g} and {right / placed.units:g} um are "
                              f"{(right - left) / placed.units:g} um apart, over {pitch / placed.units:g} um")
    return faults


def check_file(path, rules, tap="TAP"):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise DefError(f"{path}: {error.strerror}") from None
    return check_taps(read_def(text, str(path)), rules, tap)
