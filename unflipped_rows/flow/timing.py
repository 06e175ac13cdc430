"""OpenSTA reports: one path with its cell delays summed again by hand from the Liberty tables, and every pin
against its max_transition and max_capacitance."""

import argparse
import bisect
import dataclasses
import pathlib
import re
import sys

from unflipped_rows.views import liberty_reader

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
PIN_LINE = re.compile(rf"^\s*(?:(?P<cap>{NUMBER})\s+)?(?P<slew>{NUMBER})\s+(?P<delay>{NUMBER})\s+(?P<time>{NUMBER})\s+"
                      rf"(?P<edge>[v^])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)\s*$")
OTHER_LINE = re.compile(rf"^\s*(?:{NUMBER}\s+)*{NUMBER}\s+(?:[v^]\s+)?(clock |input external delay|output external delay|"
                        rf"data arrival time|data required time|slack |clock network delay|clock reconvergence)")
ARRIVAL = re.compile(rf"^\s*(?P<time>{NUMBER})\s+data arrival time\s*$")


class TimingError(ValueError):
    pass


@dataclasses.dataclass
class Stage:
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    input_slew: float
    load: float
    delay: float
    output_slew: float
    rising: bool


@dataclasses.dataclass
class Path:
    startpoint: str
    endpoint: str
    corner: str
    stages: list
    arrival: float


def read_path(text, source="report"):
    """The first path of a report_checks -fields {slew cap input_pins} report."""
    head = {}
    for key in ("Startpoint", "Endpoint", "Corner"):
        found = re.search(rf"^{key}: (\S+)", text, re.M)
        if not found:
            raise TimingError(f"{source}: no {key} line")
        head[key] = found[1]
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if re.match(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description", line))
    except StopIteration:
        raise TimingError(f"{source}: no table with Cap, Slew, Delay and Time columns") from None

    pins, arrival = [], None
    for number, line in enumerate(lines[start + 2:], start + 3):
        if arrival is not None:
            break
        if not line.strip() or set(line.strip()) == {"-"}:
            continue
        if found := ARRIVAL.match(line):
            arrival = float(found["time"])
        elif found := PIN_LINE.match(line):
            pins.append((found["pin"], found["cell"], found["edge"] == "^", float(found["slew"]), float(found["delay"]),
                         float(found["cap"]) if found["cap"] else None))
        elif not OTHER_LINE.match(line):
            raise TimingError(f"{source}, line {number}: not understood: {line.strip()!r}")
    if arrival is None:
        raise TimingError(f"{source}: the path has no data arrival time")

    stages = []
    for (inner, cell, _, slew, _, _), (outer, same, rising, out_slew, delay, load) in zip(pins, pins[1:]):
        instance, _, input_pin = inner.rpartition("/")
        if not instance or outer.rpartition("/")[0] != instance:
            continue
        if same != cell or load is None:
            raise TimingError(f"{source}: the stage through {instance} has no load or changes its cell")
        stages.append(Stage(instance, cell, input_pin, outer.rpartition("/")[2], slew, load, delay, out_slew, rising))
    if not stages:
        raise TimingError(f"{source}: the path goes through no cell")
    return Path(head["Startpoint"], head["Endpoint"], head["Corner"], stages, arrival)


def read_path_file(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise TimingError(f"{path}: {error.strerror}") from None
    return read_path(text, str(path))


def _numbers(words, where):
    try:
        return [float(value) for word in words for value in word.split(",") if value.strip()]
    except ValueError:
        raise TimingError(f"{where}: {words!r} are not numbers") from None


def _segment(index, value):
    """The two neighbouring points of index around value; outside the index, the two at that end."""
    if len(index) < 2:
        raise TimingError(f"an index of {len(index)} points cannot be interpolated")
    at = min(max(bisect.bisect_right(index, value), 1), len(index) - 1)
    return at - 1, at


def interpolate(index_1, index_2, rows, x, y):
    """Bilinear in (x, y), and linear past the table's edges, as OpenSTA's table model does."""
    i0, i1 = _segment(index_1, x)
    j0, j1 = _segment(index_2, y)
    u = (x - index_1[i0]) / (index_1[i1] - index_1[i0])
    v = (y - index_2[j0]) / (index_2[j1] - index_2[j0])
    return ((1 - u) * (1 - v) * rows[i0][j0] + (1 - u) * v * rows[i0][j1]
            + u * (1 - v) * rows[i1][j0] + u * v * rows[i1][j1])


class Tables:
    """The delay and transition tables of each cell's arcs in one Liberty file."""

    def __init__(self, text, source="library"):
        try:
            self.library = liberty_reader.parse(text)
        except liberty_reader.LibertyError as error:
            raise TimingError(f"{source}: {error}") from None
        self.source = source
        self.templates = {group.name: group for group in self.library.all("lu_table_template")}

    def _table(self, timing, kind, where):
        try:
            group = timing.one(kind)
            rows = timing.table(kind)
        except liberty_reader.LibertyError as error:
            raise TimingError(f"{where}: {error}") from None
        template = self.templates.get(group.name)
        indexes = []
        for key in ("index_1", "index_2"):
            words = group.attributes.get(key) or (template.attributes.get(key) if template else None)
            if not words:
                raise TimingError(f"{where}: {kind} has no {key}")
            indexes.append(_numbers(words, where))
        if len(rows) != len(indexes[0]) or len(rows[0]) != len(indexes[1]):
            raise TimingError(f"{where}: {kind} does not match its indexes")
        return indexes[0], indexes[1], rows

    def stage(self, stage):
        """Delay and output slew of a stage, interpolated at its input slew and load."""
        where = f"{self.source}: {stage.cell} {stage.input_pin} to {stage.output_pin}"
        try:
            cell = self.library.one("cell", stage.cell)
            pin = cell.one("pin", stage.output_pin)
        except liberty_reader.LibertyError as error:
            raise TimingError(f"{where}: {error}") from None
        arcs = [timing for timing in pin.all("timing") if timing.attributes.get("related_pin") == stage.input_pin]
        if len(arcs) != 1:
            raise TimingError(f"{where}: {len(arcs)} timing arcs")
        edge = "rise" if stage.rising else "fall"
        delay = interpolate(*self._table(arcs[0], f"cell_{edge}", where), stage.input_slew, stage.load)
        slew = interpolate(*self._table(arcs[0], f"{edge}_transition", where), stage.input_slew, stage.load)
        return delay, slew


def read_tables(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise TimingError(f"{path}: {error.strerror}") from None
    return Tables(text, str(path))


def compare(path, tables, tolerance):
    """The path's cell delays summed by hand, and where a stage's delay or slew, or the sum, is off by more than
    tolerance (a fraction of the hand value)."""
    if not path.stages:
        raise TimingError(f"{path.startpoint} to {path.endpoint}: the path has no cell stages to sum")
    faults, by_hand, reported = [], 0.0, 0.0
    for stage in path.stages:
        delay, slew = tables.stage(stage)
        by_hand, reported = by_hand + delay, reported + stage.delay
        for what, mine, theirs in (("delay", delay, stage.delay), ("slew", slew, stage.output_slew)):
            if abs(theirs - mine) > tolerance * abs(mine):
                faults.append(f"{stage.instance} ({stage.cell}): {what} {theirs:g} in the report, {mine:g} by hand")
    if abs(reported - by_hand) > tolerance * by_hand:
        faults.append(f"{path.startpoint} to {path.endpoint}: cell delays sum to {reported:g} in the report, {by_hand:g} by hand")
    return by_hand, faults


# limits

CHECKS = {"max slew": "slew", "max capacitance": "capacitance"}
LIMIT_PIN = re.compile(r"^Pin (?P<pin>\S+) (?P<edge>[v^]) \(corner (?P<corner>\w+)\)$")
LIMIT_STATUS = re.compile(rf"^Slack\s+(?P<slack>{NUMBER}) \((?P<status>MET|VIOLATED)\)$")


@dataclasses.dataclass(frozen=True)
class Limit:
    check: str  # "max slew" or "max capacitance"
    pin: str
    corner: str
    limit: float
    value: float
    status: str

    @property
    def slack(self):
        return self.limit - self.value

    @property
    def violated(self):
        return self.value > self.limit or self.status == "VIOLATED"

    def __str__(self):
        quantity = CHECKS[self.check]
        verdict = "over" if self.violated else "within"
        return f"{self.corner}: {self.pin} {quantity} {self.value:g} {verdict} {self.check} {self.limit:g}"


def read_limits(text, corner, source="report"):
    """Every entry of a report_check_types -max_slew -max_capacitance -verbose report at one corner. Both
    checks must be there with at least one pin each, and every line must be understood."""
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    entries, sections, check, index = [], set(), None, 0
    while index < len(lines):
        number, line = lines[index]
        if line in CHECKS:
            if line in sections:
                raise TimingError(f"{source}, line {number}: a second {line} section")
            sections.add(line)
            check, index = line, index + 1
            continue
        found = LIMIT_PIN.match(line)
        if not found or check is None:
            raise TimingError(f"{source}, line {number}: not understood: {line!r}")
        pin = found["pin"]
        if found["corner"] != corner:
            raise TimingError(f"{source}, line {number}: {pin} is at corner {found['corner']}, not {corner}")
        body = lines[index + 1:index + 5]
        patterns = (rf"{check}\s+({NUMBER})", rf"{CHECKS[check]}\s+({NUMBER})", r"-+", LIMIT_STATUS.pattern)
        matches = []
        for (number, line), pattern in zip(body, patterns):
            matches.append(re.fullmatch(pattern, line))
            if not matches[-1]:
                raise TimingError(f"{source}, line {number}: not understood in the entry of {pin}: {line!r}")
        if len(matches) < len(patterns):
            raise TimingError(f"{source}: the entry of {pin} is cut off")
        limit, value, slack = float(matches[0][1]), float(matches[1][1]), float(matches[3]["slack"])
        # OpenSTA keeps single-precision times and capacitances
        if abs(slack - (limit - value)) > 1e-5 * max(abs(limit), 1):
            raise TimingError(f"{source}, line {body[3][0]}: the slack of {pin} is not its limit less its {CHECKS[check]}")
        entries.append(Limit(check, pin, corner, limit, value, matches[3]["status"]))
        index += 1 + len(patterns)
    for name in CHECKS:
        if not any(entry.check == name for entry in entries):
            raise TimingError(f"{source}: no {name} entries")
    return entries


def read_limits_file(path, corner):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise TimingError(f"{path}: {error.strerror}") from None
    return read_limits(text, corner, str(path))


def worst(entries, check):
    """The entry of a check with the least slack."""
    found = [entry for entry in entries if entry.check == check]
    if not found:
        raise TimingError(f"no {check} entries")
    return min(found, key=lambda entry: entry.slack)


def check_limits(folder, corners):
    """Violations of every limits_<corner>.rpt in folder, and the worst pin of each check at each corner."""
    violations, worst_pins = [], []
    for corner in corners:
        entries = read_limits_file(pathlib.Path(folder) / f"limits_{corner}.rpt", corner)
        violations += [entry for entry in entries if entry.violated]
        worst_pins += [worst(entries, check) for check in CHECKS]
    return violations, worst_pins


def largest_slew_index(path):
    """The last transition breakpoint of every template of a Liberty file, delay and constraint alike; they
    must agree."""
    try:
        library = liberty_reader.parse(pathlib.Path(path).read_text())
    except OSError as error:
        raise TimingError(f"{path}: {error.strerror}") from None
    tops = set()
    for template in library.all("lu_table_template"):
        if template.attributes.get("variable_1") not in ("input_net_transition", "related_pin_transition"):
            raise TimingError(f"{path}: template {template.name} does not start with a transition")
        tops.add(_numbers(template.attributes.get("index_1", []), f"{path} {template.name}")[-1])
    if len(tops) != 1:
        raise TimingError(f"{path}: {len(tops)} different largest slew indexes")
    return tops.pop()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m unflipped_rows.flow.timing",
                                     description="fail on any pin over its max_transition or max_capacitance")
    parser.add_argument("folder", help="the folder of the limits_<corner>.rpt reports")
    parser.add_argument("--corners", nargs="+", required=True)
    options = parser.parse_args(argv)
    try:
        violations, worst_pins = check_limits(options.folder, options.corners)
    except TimingError as error:
        print(f"limits: {error}", file=sys.stderr)
        return 1
    for entry in violations:
        print(f"limits: {entry}")
    if violations:
        print(f"limits: {len(violations)} violations", file=sys.stderr)
        return 1
    for entry in worst_pins:
        print(f"limits: worst {entry}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
