"""Setup probe of a hardened latch: D turns a set time before GATE falls and a 50 fC hit lands just before the
enables close, inside the setup window and at the setup time of the slowest signed corner."""

import argparse
import dataclasses
import pathlib
import sys

import numpy

from unflipped_rows.characterise import cell as cell_model, session
from unflipped_rows.hardening import strike
from unflipped_rows.views import liberty_reader

SIGNED = "ss_025C_0v50"
LIBERTY = strike.ROOT / "build" / "lib" / f"unflipped_rows__{SIGNED}.lib"
TIME_UNIT = "1ns"

# The Liberty slew runs from 20% to 80% of the swing, so the bench's linear edge reads as 0.6 of its length.
SLEW_SHARE = 0.6
BENCH_SLEW = SLEW_SHARE * strike.EDGE

LEADS = (25e-9, 100e-9)
OFFSETS = (2e-9, 5e-9, 20e-9)
LEAD_RANGE = (1e-9, 10e-6)
OFFSET_RANGE = (1e-9, 100e-9)

# Close to its setup time the latch can sit near the midpoint for microseconds (2.2 us at tt on the extracted
# cell), so each run goes on for four strike windows after its hit, and a hit that takes longer than a quarter of
# that to settle is reported as unresolved rather than stopping the probe.
WINDOW = {section: 4 * window for section, window in strike.WINDOW.items()}


@dataclasses.dataclass(frozen=True)
class Timing:
    name: str
    value: int
    lead: float
    offset: float


@dataclasses.dataclass(frozen=True)
class Outcome:
    timing: Timing
    node: str
    kind: str
    stored: int
    outcome: str
    margin: float


def label(seconds):
    return f"{seconds * 1e9:g}ns".replace(".", "p")


def timings(leads, offsets, setup):
    """Every (value, lead, offset) to run: the leads given, and the signed corner's setup time of each value."""
    found, names = [], set()
    for value in (1, 0):
        for lead in sorted(set(leads) | {setup[value]}):
            for offset in offsets:
                name = f"setup{value}_lead{label(lead)}_hit{label(offset)}"
                if name in names:
                    raise strike.StrikeError(f"leads or offsets {label(lead)}, {label(offset)} given twice")
                names.add(name)
                found.append(Timing(name, value, lead, offset))
    return found


def check_range(what, seconds, limits):
    low, high = limits
    if not low <= seconds <= high:
        raise strike.StrikeError(f"{what} of {seconds * 1e9:g} ns, outside {low * 1e9:g} to {high * 1e9:g} ns")


# setup time from the Liberty

def interpolate(index_1, index_2, rows, first, second):
    """Bilinear value of a table at (first, second), extended linearly below the first index point as STA does."""
    def bracket(index, point):
        if len(index) < 2 or index[0] <= 0 or any(b <= a for a, b in zip(index, index[1:])):
            raise strike.StrikeError(f"index {index} is not positive and rising")
        if not 0 < point <= index[-1]:
            raise strike.StrikeError(f"{point:g} lies outside the index {index}")
        upper = next(number for number in range(1, len(index)) if point <= index[number])
        return upper - 1, (point - index[upper - 1]) / (index[upper] - index[upper - 1])

    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise strike.StrikeError(f"a table of {len(rows)} rows does not match its indices")
    row, across = bracket(index_1, first)
    column, down = bracket(index_2, second)
    top = rows[row][column] * (1 - down) + rows[row][column + 1] * down
    bottom = rows[row + 1][column] * (1 - down) + rows[row + 1][column + 1] * down
    return top * (1 - across) + bottom * across


def setup_times(text, cell, data, enable, slew=BENCH_SLEW):
    """{1: setup of a rising D, 0: of a falling D} in seconds, against the closing GATE, at slew on both pins."""
    try:
        library = liberty_reader.parse(text)
        if library.attributes.get("time_unit") != TIME_UNIT:
            raise strike.StrikeError(f"time_unit is {library.attributes.get('time_unit')!r}, not {TIME_UNIT!r}")
        pin = library.one("cell", cell).one("pin", data)
        checks = [timing for timing in pin.all("timing") if timing.attributes.get("timing_type") == "setup_falling"
                  and timing.attributes.get("related_pin") == enable]
        if len(checks) != 1:
            raise strike.StrikeError(f"pin {data} of {cell} has {len(checks)} setup_falling groups against {enable}")
        found = {}
        for value, kind in ((1, "rise_constraint"), (0, "fall_constraint")):
            table = checks[0].one(kind)
            template = library.one("lu_table_template", table.name)
            indices = []
            for key, variable in (("index_1", "related_pin_transition"), ("index_2", "constrained_pin_transition")):
                if template.attributes.get(f"variable_{key[-1]}") != variable:
                    raise strike.StrikeError(f"template {table.name}: variable_{key[-1]} is not {variable}")
                words = ",".join(table.attributes.get(key) or template.attributes.get(key) or [])
                indices.append([float(word) / 1e9 for word in words.split(",") if word.strip()])
            rows = [[figure / 1e9 for figure in row] for row in checks[0].table(kind)]
            found[value] = interpolate(*indices, rows, slew, slew)
    except (liberty_reader.LibertyError, ValueError) as error:
        raise strike.StrikeError(f"the Liberty cannot be read: {error}") from None
    for value, seconds in found.items():
        check_range(f"a setup time of D = {value}", seconds, LEAD_RANGE)
    return found


# deck

def control(deck, nodes, plan):
    """Control lines and cases: the write and closing times, then a run without a strike and one run per node for
    each timing."""
    measured, struck = deck.control()
    tail = ["quit", ".endc", ".end", ""]
    if struck or measured[-len(tail):] != tail:
        raise strike.StrikeError("the strike deck's timing runs come with strike cases or do not end as expected")
    lines, cases = measured[:-len(tail)], []
    s = deck.supply
    on, off = deck.level(deck.enable, True), deck.level(deck.enable, False)
    hit = strike_time(deck, plan)
    for timing in plan:
        new, old = timing.value * s, (1 - timing.value) * s
        lines += [f"let fall = {hit + timing.offset - strike.EDGE / 2:.9g} - $close{timing.value}",
                  f"let fall_end = fall + {strike.EDGE:.9g}",
                  f"let turn = fall - {timing.lead:.9g}",
                  f"let turn_end = turn + {strike.EDGE:.9g}",
                  f"if turn < {strike.START:.9g}", f"echo \"error: {timing.name}: D turns before the cell settles\"",
                  "end"]
        data = f"0 {old:.6g} {deck.ramp('turn', old, new)}"
        enable = f"0 {on:.6g} {deck.ramp('fall', on, off)}"
        stop = hit + timing.offset + deck.window
        lines += deck.reference(timing.name, data, enable, stop, hit)
        lines += deck.pins(data, enable)
        for node, kind in nodes:
            case = strike.Case(f"{timing.name}_{node}_{kind}", timing.name, timing.value, node, kind, hit)
            cases.append(case)
            lines += deck.strike_run(case, stop)
    return lines + tail, cases


def strike_time(deck, plan):
    """One strike time for every run, late enough that the longest lead starts after the cell has settled."""
    _, _, hit = deck.times()
    return hit + max(timing.lead for timing in plan)


# results

def resolved(time, waves, expected, supply, after, window):
    """'held' or 'flipped' against expected, or None when the storage nodes are not at rails by the end of the
    window or reach them later than a quarter of it after the given time."""
    try:
        outcome, margin = strike.judge({node: waves[node][-1] for node in expected}, expected, supply)
    except strike.StrikeError:
        return None, float("nan")
    final = expected if outcome == "held" else {node: 1 - level for node, level in expected.items()}
    if strike.recovery(time, waves, final, supply, after) > strike.WINDOW_SHARE * window:
        return None, margin
    return outcome, margin


def analyse(model, corner, folder, plan, cases, log_text):
    """({timing name: stored value or None}, skipped case names, [Outcome]) of a session.

    A run without a strike stores the new D, the old one when D turned too late, or None when it does not resolve.
    Each hit is judged against what its run without a strike stores: held, tipped to the other value, or
    unresolved. Hits of a run without a strike that does not resolve are not judged."""
    skipped, _ = strike.read_log(log_text, cases)
    supply, window, nodes = corner["vdd"], WINDOW[corner["process"]], list(model.strike.nodes)
    stored = {}
    for timing in plan:
        time, waves = strike.read_waves(folder / f"ref_{timing.name}.txt", nodes)
        outcome, _ = resolved(time, waves, strike.levels_for(model, timing.value), supply, 0.0, numpy.inf)
        stored[timing.name] = None if outcome is None else timing.value if outcome == "held" else 1 - timing.value
    by_name = {timing.name: timing for timing in plan}
    outcomes = []
    for case in cases:
        timing = by_name[case.scenario]
        if case.name in skipped or stored[timing.name] is None:
            continue
        time, waves = strike.read_waves(folder / f"{case.name}.txt", nodes)
        expected = strike.levels_for(model, stored[timing.name])
        outcome, margin = resolved(time, waves, expected, supply, case.strike, window)
        result = {"held": "held", "flipped": "tipped", None: "unresolved"}[outcome]
        outcomes.append(Outcome(timing, case.node, case.kind, stored[timing.name], result, margin))
    return stored, skipped, outcomes


def meets(timing, setup):
    return timing.lead >= setup[timing.value]


def verdict(plan, stored, outcomes, setup):
    """Faults of a probe. With D meeting setup every run must store the new value and every hit must hold it, and
    at least one hit inside the setup window must tip the latch, which shows the stimulus reaches the cell."""
    faults = []
    met = [timing for timing in plan if meets(timing, setup)]
    if not met:
        faults.append("no timing meets the setup time")
    if len(met) == len(plan):
        faults.append("no timing lies inside the setup window")
    for timing in met:
        if stored[timing.name] != timing.value:
            found = "does not resolve" if stored[timing.name] is None else f"stores {stored[timing.name]}"
            faults.append(f"{timing.name}: D meets setup, yet without a strike the latch {found}")
    if met and not any(meets(outcome.timing, setup) for outcome in outcomes):
        faults.append("every hit with D meeting setup was skipped")
    for outcome in outcomes:
        if outcome.outcome != "held" and meets(outcome.timing, setup):
            faults.append(f"{outcome.timing.name}: a hit on {outcome.node}{outcome.kind} leaves the latch "
                          f"{outcome.outcome}, yet D meets setup")
    inside = [outcome for outcome in outcomes if not meets(outcome.timing, setup)]
    if len(met) < len(plan) and not any(outcome.outcome == "tipped" for outcome in inside):
        faults.append("no hit inside the setup window tips the latch, so the probe shows nothing")
    return faults


def report(plan, stored, skipped, outcomes, setup):
    """Printed lines: the setup times, one line per timing, the latest tip and the totals."""
    lines = [f"setup_ns_q{value} = {setup[value] * 1e9:.4g}" for value in (1, 0)]
    for timing in plan:
        ran = [outcome for outcome in outcomes if outcome.timing == timing]
        dropped = sum(name.startswith(f"{timing.name}_") for name in skipped)
        place = "meets setup" if meets(timing, setup) else "inside the setup window"
        line = (f"{timing.name}: D {timing.lead * 1e9:.4g} ns before GATE falls ({place}), hit "
                f"{timing.offset * 1e9:.4g} ns before the close, ")
        if stored[timing.name] is None:
            lines.append(line + "does not resolve without a strike")
            continue
        line += f"stores {stored[timing.name]}, {len(ran)} run, {dropped} skipped"
        for result in ("tipped", "unresolved"):
            found = [f"{outcome.node}{outcome.kind}" for outcome in ran if outcome.outcome == result]
            if found or result == "tipped":
                line += f", {result} by {', '.join(found) or 'none'}"
        lines.append(line)
    tipped = [outcome for outcome in outcomes if outcome.outcome == "tipped"]
    if tipped:
        latest = max(tipped, key=lambda outcome: (outcome.timing.lead, outcome.timing.offset))
        lines.append(f"latest_tip = q{latest.timing.value} D {latest.timing.lead * 1e9:.4g} ns, hit "
                     f"{latest.timing.offset * 1e9:.4g} ns, {latest.node}{latest.kind}")
    inside = [outcome for outcome in outcomes if not meets(outcome.timing, setup)]
    held = [outcome.margin for outcome in outcomes if meets(outcome.timing, setup) and outcome.outcome == "held"]
    lines += [f"inside_tips = {sum(not meets(outcome.timing, setup) for outcome in tipped)}",
              f"inside_unresolved = {sum(outcome.outcome == 'unresolved' for outcome in inside)}",
              f"met_tips = {sum(meets(outcome.timing, setup) for outcome in tipped)}",
              f"met_least_margin_mv = {min(held) * 1e3:.4g}" if held else "met_least_margin_mv = none"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m unflipped_rows.hardening.setup_probe")
    parser.add_argument("cell")
    parser.add_argument("--corner", required=True, help="a corner name such as fs_025C_0v50")
    parser.add_argument("--netlist", required=True, help="the netlist holding the cell's subcircuit")
    parser.add_argument("--vdd", type=float, default=0.5)
    parser.add_argument("--root", default=str(strike.ROOT), help="the folder holding cells/")
    parser.add_argument("--out", default=str(strike.ROOT / "build" / "strike"))
    parser.add_argument("--lead", type=float, action="append", help="ns from D's 50%% point to GATE's, inside the "
                        f"setup window (default {', '.join(f'{lead * 1e9:g}' for lead in LEADS)}); the signed "
                        "corner's setup time of each value is always run as well")
    parser.add_argument("--offset", type=float, action="append", help="ns from the strike to the enables' close "
                        f"(default {', '.join(f'{offset * 1e9:g}' for offset in OFFSETS)})")
    parser.add_argument("--node", action="append", help="strike only this internal node (default every one)")
    parser.add_argument("--liberty", default=str(LIBERTY), help=f"the Liberty of {SIGNED}, read for the setup time")
    parser.add_argument("--setup", type=float, help="a setup time in ns for both values, instead of the Liberty's")
    options = parser.parse_args(argv)

    model = cell_model.load(options.cell, root=options.root)
    if model.strike is None or model.latch is None:
        raise strike.StrikeError(f"{model.name} has no [strike] or [latch] description")
    data, enable, _ = strike.latch_pins(model)
    if enable[1] != 1:
        raise strike.StrikeError(f"{model.name}: the probe needs an enable that closes as it falls")
    # ns / 1e9 is the double nearest the time, which ns * 1e-9 is not always (100 * 1e-9 > 100e-9)
    leads = [lead / 1e9 for lead in options.lead] if options.lead else list(LEADS)
    offsets = [offset / 1e9 for offset in options.offset] if options.offset else list(OFFSETS)
    for lead in leads:
        check_range("a lead", lead, LEAD_RANGE)
    for offset in offsets:
        check_range("an offset", offset, OFFSET_RANGE)
    if options.setup is not None:
        check_range("a setup time", options.setup / 1e9, LEAD_RANGE)
        setup = {1: options.setup / 1e9, 0: options.setup / 1e9}
    else:
        try:
            text = pathlib.Path(options.liberty).read_text()
        except OSError as error:
            raise strike.StrikeError(f"no setup time: {error}; give --setup until the Liberty is written") from None
        setup = setup_times(text, model.name, data, enable[0])

    corner, header, netlist, folder = strike.corner_from_environment(options)
    if corner["process"] not in WINDOW:
        raise strike.StrikeError(f"no strike window for section {corner['process']!r}")
    nodes = strike.strike_nodes(model, netlist)
    if options.node:
        unknown = sorted({name.upper() for name in options.node} - {node.upper() for node, _ in nodes})
        if unknown:
            raise strike.StrikeError(f"{unknown} are not internal nodes of {model.name}")
        nodes = [(node, kind) for node, kind in nodes if node.upper() in {name.upper() for name in options.node}]
    plan = timings(leads, offsets, setup)
    # no strike scenarios, so the strike deck gives only its write and closing times
    deck = strike.Deck(model, corner, header, netlist, [], WINDOW)
    lines, cases = control(deck, nodes, plan)
    log = strike.run_ngspice(folder / "setup", "\n".join(deck.top() + lines))
    stored, skipped, outcomes = analyse(model, corner, folder / "setup", plan, cases, log)
    for line in report(plan, stored, skipped, outcomes, setup):
        print(line)
    faults = verdict(plan, stored, outcomes, setup)
    for fault in faults:
        print(f"fault: {fault}")
    print(f"verdict: {'fail' if faults else 'pass'}")
    return 1 if faults else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (strike.StrikeError, cell_model.CellError, session.SessionError) as error:
        print(f"setup_probe: {error}", file=sys.stderr)
        sys.exit(2)
