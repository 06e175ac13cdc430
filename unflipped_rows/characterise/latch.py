"""Latch characterisation: delay tables, constraints by bisection, pin capacitance, leakage and energy.

One ngspice session serves a latch at one corner, and every run is laid out in the cell's own time unit,
which the session's first run measures. A constraint's run passes when Q is within 10% of the rail it
should hold two and five units after the event."""

import itertools
import math
import pathlib
import re

import numpy

from unflipped_rows.characterise import function, measure, session

STEPS = 8
PASS_SHARE = 0.1
PROBE_PHASE = 10e-6
SETTLE_UNITS = 1.5
CHECK_UNITS = (2.0, 5.0)
# A run near a constraint's boundary can leave the latch balanced for a long time before it resolves, so each
# value is moved this far, as a share of itself, to the safe side of the last passing run.
GUARD_SHARE = 0.1
# Floating stack nodes settle by leakage alone, over hundreds of microseconds at 0.5 V.
LEAKAGE_SETTLE = 2e-3
BRACKET_UNITS = 1.5
SAMPLES = 300
# a search's runs read Q at two times only, so they may take longer steps
TRIAL_SAMPLES = 100
LABELS = ("event", "other", "unit")


class LatchError(RuntimeError):
    pass


def ramp(slew):
    return measure.ramp_duration(slew)


class Plan:
    """The control script of one session, with what each run and search is for."""

    def __init__(self, model, corner, index, constraint_slews, load, probe_phase=PROBE_PHASE,
                 leakage_settle=LEAKAGE_SETTLE):
        latch = model.latch
        self.model = model
        self.corner = corner
        self.supply = corner["vdd"]
        self.index = index
        self.constraint_slews = constraint_slews
        self.load = load
        self.probe_phase = probe_phase
        self.leakage_settle = leakage_settle
        self.enable = latch["enable"]
        self.data = latch["data_in"]
        clear = function.parse(latch["clear"])
        names = sorted(function.pins(clear))
        if len(names) != 1 or function.evaluate(clear, {names[0]: 0}) != 1:
            raise LatchError(f"{model.name}: clear {latch['clear']!r} is not one active-low pin")
        self.clear = names[0]
        self.output = next(iter(model.outputs))
        self.lines = []
        self.runs = []
        self.searches = []
        self.counter = itertools.count()

    # control language

    def let(self, expression):
        name = f"t{next(self.counter)}"
        self.lines.append(f"let {name} = {expression}")
        return name

    def pwl(self, pin, start, edges):
        """alter a source: start level, then (middle time variable, ramp, end level) edges in order."""
        if not edges:
            return self.flat(pin, start)
        points = [f"0 {start * self.supply:.6g}"]
        level = start
        for middle, duration, end in edges:
            first = self.let(f"{middle} - {duration / 2:.9g}")
            last = self.let(f"{first} + {duration:.9g}")
            points.append(f"$&{first} {level * self.supply:.6g} $&{last} {end * self.supply:.6g}")
            level = end
        self.lines.append(f"alter @v{session.node(pin)}[pwl] = [ {' '.join(points)} ]")

    def pulse(self, pin, start, middle, width, duration, prefix=()):
        """A pulse away from start whose 50% points are width apart, cut short below full swing when the
        width is under the ramp. prefix: (middle, ramp, level) edges before it, ending at start."""
        v0, v1 = start * self.supply, (1 - start) * self.supply
        level = 1 - start if prefix else start
        points = [f"0 {level * self.supply:.6g}"]
        for edge_middle, edge_ramp, end in prefix:
            first = self.let(f"{edge_middle} - {edge_ramp / 2:.9g}")
            last = self.let(f"{first} + {edge_ramp:.9g}")
            points.append(f"$&{first} {level * self.supply:.6g} $&{last} {end * self.supply:.6g}")
            level = end
        head = " ".join(points)
        rise = self.let(f"{middle} - {duration / 2:.9g}")
        peak_time = self.let(f"{middle} + {width} / 2")
        peak = self.let(f"{v0:.9g} + ({v1 - v0:.9g}) * (0.5 + {width} / {2 * duration:.9g})")
        top = self.let(f"{rise} + {duration:.9g}")
        fall = self.let(f"{middle} + {width} - {duration / 2:.9g}")
        end = self.let(f"{middle} + {width} + {duration / 2:.9g}")
        source = f"@v{session.node(pin)}[pwl]"
        self.lines += [f"if {width} < {duration:.9g}",
                       f"alter {source} = [ {head} $&{rise} {v0:.6g} $&{peak_time} $&{peak} $&{end} {v0:.6g} ]",
                       "else",
                       f"alter {source} = [ {head} $&{rise} {v0:.6g} $&{top} {v1:.6g} $&{fall} {v1:.6g} $&{end} {v0:.6g} ]",
                       "end"]

    def tran(self, stop, samples=SAMPLES):
        self.lines.append(f"let step_max = {stop} / {samples}")
        self.lines.append(f"tran $&step_max $&{stop} 0 $&step_max")

    def flat(self, pin, level):
        volts = level * self.supply
        self.lines.append(f"alter @v{session.node(pin)}[pwl] = [ 0 {volts:.6g} 1 {volts:.6g} ]")

    def loads(self, farads):
        self.lines.append(f"alter cload_{session.node(self.output)} = {farads:.9g}")

    # probe

    def probe(self):
        """The time unit: D to Q while transparent and GATE to Q, each way, at the top load and slew."""
        top = self.index["slew"][-1]
        duration = ramp(top)
        half = self.supply / 2
        q, d, g = (session.node(pin) for pin in (self.output, self.data, self.enable))
        self.loads(self.load_top)
        self.flat(self.clear, 1)
        phases = [self.let(f"{k * self.probe_phase:.9g}") for k in range(1, 5)]
        self.pwl(self.data, 0, [(phases[0], duration, 1), (phases[2], duration, 0)])
        self.pwl(self.enable, 1, [(phases[1], duration, 0), (phases[3], duration, 1)])
        stop = self.let(f"{5 * self.probe_phase:.9g}")
        self.tran(stop)
        self.lines += [
            f"meas tran probe_dq trig v({d}) val={half:.6g} rise=1 targ v({q}) val={half:.6g} rise=1",
            f"meas tran probe_gq trig v({g}) val={half:.6g} rise=1 targ v({q}) val={half:.6g} fall=1",
            f"meas tran probe_slew trig v({q}) val={0.2 * self.supply:.6g} rise=1 targ v({q}) val={0.8 * self.supply:.6g} rise=1",
            "let probe_times = vector(2)",
            "let probe_times[0] = probe_dq",
            "let probe_times[1] = probe_gq",
            "let unit = maximum(probe_times) + probe_slew",
            "set unit = \"$&unit\"",
            "echo \"probe $&probe_dq $&probe_gq $&probe_slew $unit\"",
            "wrdata probe.txt v(q)",
            "destroy all",
        ]

    # delay tables

    def table_run(self, kind, output_rising, slew, load):
        """One run of a delay table; kind is the related pin's role: data, enable or clear."""
        duration, fast = ramp(slew), ramp(self.index["slew"][0])
        self.loads(load)
        lead = self.let(f"{duration + fast:.9g} + 0.1 * $unit")
        new = 1 if output_rising else 0
        if kind == "data":
            self.flat(self.enable, 1)
            self.flat(self.clear, 1)
            self.pwl(self.data, 1 - new, [(lead, duration, new)])
            event = lead
        elif kind == "enable":
            close = lead
            turn = self.let(f"{close} + {SETTLE_UNITS:g} * $unit + {fast:.9g}")
            event = self.let(f"{turn} + {SETTLE_UNITS:g} * $unit + {duration:.9g}")
            self.flat(self.clear, 1)
            self.pwl(self.data, 1 - new, [(turn, fast, new)])
            self.pwl(self.enable, 1, [(close, fast, 0), (event, duration, 1)])
        elif not output_rising:
            close = lead
            event = self.let(f"{close} + {SETTLE_UNITS:g} * $unit + {duration:.9g}")
            release = self.let(f"{event} + {CHECK_UNITS[-1]:g} * $unit + {2 * duration:.9g}")
            self.flat(self.data, 1)
            self.pwl(self.enable, 1, [(close, fast, 0)])
            self.pwl(self.clear, 1, [(event, duration, 0), (release, duration, 1)])
        else:
            # released while transparent with D = 1, so Q rises through the latch
            event = release = lead
            self.flat(self.data, 1)
            self.flat(self.enable, 1)
            self.pwl(self.clear, 0, [(event, duration, 1)])
        after = release if kind == "clear" and not output_rising else event
        stop = self.let(f"{after} + {CHECK_UNITS[-1]:g} * $unit + {2 * duration:.9g}")
        self.tran(stop)
        number = len(self.runs)
        other = {"data": event, "enable": close if kind == "enable" else event,
                 "clear": release if kind == "clear" and not output_rising else event}[kind]
        self.lines.append(f"echo \"run {number} event $&{event} other $&{other} unit $unit\"")
        probes = " ".join(f"v({session.node(pin)})" for pin in self.model.inputs + [self.output])
        currents = " ".join(f"i(v{session.node(pin)})" for pin in self.model.inputs + self.model.supplies)
        self.lines.append(f"wrdata run{number}.txt {probes} {currents}")
        self.lines.append("destroy all")
        self.runs.append({"kind": kind, "rising": output_rising, "slew": slew, "load": load})

    # constraints

    def search(self, kind, edge, data_slew, clock_slew):
        """Bisect one constraint. kind: setup, hold, recovery, removal, enable_width or clear_width. edge is
        the constrained pin's, 1 for a rise, except for enable_width, where it is D's and so the value that
        the GATE pulse must store."""
        number = len(self.searches)
        label = f"search{number}"
        data_ramp, clock_ramp, fast = ramp(data_slew), ramp(clock_slew), ramp(self.index["slew"][0])
        span = f"{BRACKET_UNITS:g} * $unit"
        if kind in ("setup", "recovery"):
            passing, failing = f"{span} + {data_ramp:.9g}", f"-{span}"
        elif kind in ("hold", "removal"):
            passing, failing = f"{span}", f"-{span} - {data_ramp:.9g}"
        else:
            passing, failing = f"{span} + {data_ramp:.9g}", "0"
        for end, expression in (("pass", passing), ("fail", failing)):
            self.lines += [f"let {label}_{end} = {expression}", f"set {label}_{end} = \"$&{label}_{end}\""]
            self.trial(label, f"${label}_{end}", kind, edge, data_ramp, clock_ramp, fast)
        self.lines += [f"set {label}_lo = \"${label}_fail\"", f"set {label}_hi = \"${label}_pass\"",
                       f"if ${label}_pass_ok = 1 & ${label}_fail_ok = 0",
                       f"repeat {STEPS}",
                       f"let {label}_mid = (${label}_lo + ${label}_hi) / 2",
                       f"set {label}_mid = \"$&{label}_mid\""]
        self.trial(label, f"${label}_mid", kind, edge, data_ramp, clock_ramp, fast)
        self.lines += [f"if ${label}_mid_ok = 1", f"set {label}_hi = \"${label}_mid\"", "else",
                       f"set {label}_lo = \"${label}_mid\"", "end", "end", "end",
                       f"echo \"search {number} ${label}_pass_ok ${label}_fail_ok ${label}_hi ${label}_lo\""]
        self.searches.append({"kind": kind, "edge": edge, "data_slew": data_slew, "clock_slew": clock_slew})

    def trial(self, label, offset, kind, edge, data_ramp, clock_ramp, fast):
        """One run of a search at the offset variable; sets ok to 1 when it passes."""
        before, after = 1 - edge, edge
        self.loads(self.load)
        lead = self.let(f"{data_ramp + clock_ramp + fast:.9g} + {BRACKET_UNITS:g} * $unit + {data_ramp:.9g}")
        if kind in ("setup", "hold"):
            # D moves from before to after around GATE falling; setup wants after, hold wants before
            close = self.let(f"{lead} + {SETTLE_UNITS:g} * $unit")
            move = self.let(f"{close} - {offset}" if kind == "setup" else f"{close} + {offset}")
            self.flat(self.clear, 1)
            self.pwl(self.data, before, [(move, data_ramp, after)])
            self.pwl(self.enable, 1, [(close, clock_ramp, 0)])
            want, event = (after if kind == "setup" else before), close
        elif kind in ("recovery", "removal"):
            # RESET_B rises around GATE falling with D = 1; recovery wants the 1 stored, removal the 0 kept
            close = self.let(f"{lead} + {SETTLE_UNITS:g} * $unit")
            release = self.let(f"{close} - {offset}" if kind == "recovery" else f"{close} + {offset}")
            self.flat(self.data, 1)
            self.pwl(self.clear, 0, [(release, data_ramp, 1)])
            self.pwl(self.enable, 1, [(close, clock_ramp, 0)])
            want, event = (1 if kind == "recovery" else 0), close
        elif kind == "enable_width":
            # closed on the other value, then D moves and a GATE pulse must store it
            close = self.let(f"{fast:.9g}")
            turn = self.let(f"{close} + {SETTLE_UNITS:g} * $unit")
            middle = self.let(f"{turn} + {SETTLE_UNITS:g} * $unit + {clock_ramp:.9g}")
            self.flat(self.clear, 1)
            self.pwl(self.data, before, [(turn, fast, after)])
            self.pulse(self.enable, 0, middle, offset, clock_ramp, prefix=[(close, fast, 0)])
            want = after
            event = self.let(f"{middle} + {offset}")
        else:
            # closed on a 1, then a RESET_B pulse low must clear it
            close = self.let(f"{fast:.9g}")
            middle = self.let(f"{close} + {SETTLE_UNITS:g} * $unit + {clock_ramp:.9g}")
            self.flat(self.data, 1)
            self.pwl(self.enable, 1, [(close, fast, 0)])
            self.pulse(self.clear, 1, middle, offset, clock_ramp)
            want = 0
            event = self.let(f"{middle} + {offset}")
        checks = [self.let(f"{event} + {units:g} * $unit + {clock_ramp:.9g}") for units in CHECK_UNITS]
        self.tran(self.let(f"{checks[-1]} + 0.1 * $unit"), TRIAL_SAMPLES)
        q = session.node(self.output)
        target = want * self.supply
        self.lines += [f"meas tran {label}_q0 find v({q}) at=$&{checks[0]}",
                       f"meas tran {label}_q1 find v({q}) at=$&{checks[1]}",
                       "let ok = 0",
                       f"if abs({label}_q0 - {target:.6g}) < {PASS_SHARE * self.supply:.6g} & "
                       f"abs({label}_q1 - {target:.6g}) < {PASS_SHARE * self.supply:.6g}",
                       "let ok = 1", "end",
                       f"set {offset.lstrip('$')}_ok = \"$&ok\"",
                       "destroy all"]

    # leakage

    def leakage(self, state):
        """A run that stores state['Q'], then sets the inputs, and takes the power of every source once the
        floating nodes have settled, at the leakage gmin."""
        number = len(self.runs)
        fast = ramp(self.index["slew"][0])
        self.loads(self.load)
        q = state[self.output]
        close = self.let(f"{fast:.9g} + {SETTLE_UNITS:g} * $unit")
        turn = self.let(f"{close} + {SETTLE_UNITS:g} * $unit")
        stop = self.let(f"{turn} + {self.leakage_settle:.9g}")
        end = self.let(f"{stop} - {0.001 * self.leakage_settle:.9g}")
        enable, data, clear = state[self.enable], state[self.data], state[self.clear]
        self.pwl(self.data, q, [(turn, fast, data)] if data != q else [])
        self.pwl(self.enable, 1, [(close, fast, 0)] + ([(turn, fast, 1)] if enable else []))
        if clear:
            self.flat(self.clear, 1)
        else:
            self.pwl(self.clear, 1, [(turn, fast, 0)])
        self.lines.append(f"option gmin={session.LEAKAGE_GMIN:g}")
        self.tran(stop)
        terms = []
        for pin in self.model.supplies + self.model.inputs:
            name = f"leak{number}_{session.node(pin)}"
            self.lines.append(f"meas tran {name} find i(v{session.node(pin)}) at=$&{end}")
            level = session.SUPPLY_LEVELS[pin] if pin in session.SUPPLY_LEVELS else state[pin]
            terms.append(f"- ({level * self.supply:.9g}) * {name}")
        self.lines += [f"let leak{number} = 0 {' '.join(terms)}",
                       f"meas tran leak{number}_q find v({session.node(self.output)}) at=$&{end}",
                       f"echo \"leakage {number} $&leak{number} $&leak{number}_q\"", "destroy all"]
        self.runs.append({"kind": "leakage", "state": state})

    def deck(self, netlist):
        model = self.model
        lines = session.header(model, self.corner, netlist)
        for pin in model.inputs:
            lines.append(f"v{session.node(pin)} {session.node(pin)} 0 pwl(0 0 1 0)")
        lines.append(f"cload_{session.node(self.output)} {session.node(self.output)} 0 1f")
        lines += [f".option {session.OPTIONS}", ".control", "set wr_singlescale"]
        return "\n".join(lines + self.lines + ["quit", ".endc", ".end", ""])

    @property
    def load_top(self):
        return self.index["load"][-1]


# results

def states(model, plan):
    """Every input state with the Q it can hold: Q follows D while transparent, is 0 while cleared, and
    either level while closed."""
    found = []
    for levels in itertools.product((0, 1), repeat=len(model.inputs)):
        state = dict(zip(model.inputs, levels))
        if not state[plan.clear]:
            held = [0]
        elif state[plan.enable]:
            held = [state[plan.data]]
        else:
            held = [0, 1]
        for q in held:
            found.append({**state, plan.output: q})
    return found


def point_plan(model, corner, index, load):
    """The probe alone, to which a caller adds one table run or search of its own; searches run at load."""
    plan = Plan(model, corner, index, index["slew"][:1], load)
    plan.probe()
    return plan


def build_plan(model, corner, index):
    slews = index["slew"]
    constraint_slews = [slews[0], slews[len(slews) // 2], slews[-1]]
    return filled(Plan(model, corner, index, constraint_slews, index["load"][1]))


def table_point_plan(model, corner, slew, load, probe_phase=PROBE_PHASE, leakage_settle=LEAKAGE_SETTLE):
    """Every table, constraint and leakage state at one input slew and one load."""
    return filled(Plan(model, corner, {"slew": [slew], "load": [load]}, [slew], load, probe_phase, leakage_settle))


def filled(plan):
    slews, loads, constraint_slews = plan.index["slew"], plan.index["load"], plan.constraint_slews
    plan.probe()
    for kind in ("data", "enable"):
        for rising, slew, load in itertools.product((True, False), slews, loads):
            plan.table_run(kind, rising, slew, load)
    for rising, slew, load in itertools.product((True, False), slews, loads):
        plan.table_run("clear", rising, slew, load)
    for kind, edges in (("setup", (1, 0)), ("hold", (1, 0)), ("recovery", (1,)), ("removal", (1,))):
        for edge, clock, data in itertools.product(edges, constraint_slews, constraint_slews):
            plan.search(kind, edge, data, clock)
    for kind, edges in (("enable_width", (1, 0)), ("clear_width", (0,))):
        for edge, slew in itertools.product(edges, constraint_slews):
            plan.search(kind, edge, slew, slew)
    for state in states(plan.model, plan):
        plan.leakage(state)
    return plan


def parse_log(text, plan):
    """The probe, each table run's event times, each search's ends and value, and each leakage state."""
    found = {"probe": None, "runs": {}, "searches": {}, "leakage": {}}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("probe", "run", "search", "leakage"):
            continue
        try:
            numbers = [float(word) for word in words[1:] if word not in LABELS]
        except ValueError:
            raise LatchError(f"unparsed line {line!r}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise LatchError(f"a figure is not finite in {line!r}")
        if words[0] == "probe" and len(numbers) == 4:
            found["probe"] = dict(zip(("data", "enable", "slew", "unit"), numbers))
        elif words[0] == "run" and len(numbers) == 4:
            found["runs"][int(numbers[0])] = dict(zip(("event", "other", "unit"), numbers[1:]))
        elif words[0] == "search" and len(numbers) == 5:
            found["searches"][int(numbers[0])] = dict(zip(("passes", "fails", "value", "failing"), numbers[1:]))
        elif words[0] == "leakage" and len(numbers) == 3:
            found["leakage"][int(numbers[0])] = {"watts": numbers[1], "q": numbers[2]}
        else:
            raise LatchError(f"unparsed line {line!r}")
    if found["probe"] is None:
        raise LatchError("the probe printed no time unit")
    expected = {"runs": [n for n, run in enumerate(plan.runs) if run["kind"] != "leakage"],
                "searches": list(range(len(plan.searches))),
                "leakage": [n for n, run in enumerate(plan.runs) if run["kind"] == "leakage"]}
    for key, numbers in expected.items():
        missing = [number for number in numbers if number not in found[key]]
        if missing:
            raise LatchError(f"{key} {missing} printed nothing")
    return found


def constraint_value(search, result, where):
    """The passing end of a search whose two ends were seen to pass and to fail."""
    if result["passes"] != 1 and result["fails"] != 0:
        raise LatchError(f"{where}: neither end behaves; the passing end fails and the failing end passes")
    if result["passes"] != 1:
        raise LatchError(f"{where}: the bisection never crosses, both ends fail")
    if result["fails"] != 0:
        raise LatchError(f"{where}: the bisection never crosses, both ends pass")
    return result["value"] + GUARD_SHARE * abs(result["value"])


def constraint_tables(searches, values, slews):
    """Functions giving, for a kind and edge, the table of values by clock slew (rows) and data slew
    (columns), and the line of values by slew for pulse widths; a missing point fails."""

    def value(kind, edge, clock, data):
        found = [values[number] for number, search in enumerate(searches)
                 if search["kind"] == kind and search["edge"] == edge and search["clock_slew"] == clock
                 and search["data_slew"] == data]
        if len(found) != 1:
            raise LatchError(f"{kind} of edge {edge} at slews {data:.3g} and {clock:.3g} was searched {len(found)} times")
        return found[0]

    def grid(kind, edge):
        return [[value(kind, edge, clock, data) for data in slews] for clock in slews]

    def line(kind, edge):
        return [value(kind, edge, slew, slew) for slew in slews]

    return grid, line


def longer(first, second):
    """The longer of two widths at each slew."""
    if len(first) != len(second):
        raise LatchError(f"width lines of {len(first)} and {len(second)} points")
    return [max(one, other) for one, other in zip(first, second)]


def window_charge(time, current, start, stop):
    """Charge a source delivered between start and stop, less its standing current at stop."""
    keep = (time >= start) & (time <= stop)
    if numpy.count_nonzero(keep) < 2:
        raise LatchError(f"no samples between {start:.4g} s and {stop:.4g} s")
    return measure.delivered_charge(time[keep], current[keep])


def table_figures(plan, run, wave, times, where):
    supply = plan.supply
    related = {"data": plan.data, "enable": plan.enable, "clear": plan.clear}[run["kind"]]
    rising_in = {"data": run["rising"], "enable": True, "clear": run["rising"]}[run["kind"]]
    duration = ramp(run["slew"])
    start = times["event"] - duration
    stop = times["event"] + CHECK_UNITS[-1] * times["unit"] + duration
    keep = wave.time >= start
    time = wave.time[keep]
    output = wave.volts[session.node(plan.output)][keep]
    if abs(float(output[-1]) - (supply if run["rising"] else 0.0)) > PASS_SHARE * supply:
        raise LatchError(f"{where}: {plan.output} has not settled by the end of the run")
    cross_in, _ = measure.edge(time, wave.volts[session.node(related)][keep], supply, rising_in, f"{where} {related}")
    cross_out, slew = measure.edge(time, output, supply, run["rising"], f"{where} {plan.output}")
    energy = sum(session.SUPPLY_LEVELS[port] * supply
                 * window_charge(wave.time, wave.amperes[session.node(port)], start, stop)
                 for port in plan.model.supplies)
    if run["rising"]:
        energy -= run["load"] * supply ** 2
    charge = window_charge(wave.time, wave.amperes[session.node(related)], start, stop)
    return {"delay": cross_out - cross_in, "slew": slew, "energy": energy, "charge": charge}


def other_charge(plan, run, wave, times):
    """Charge into the related pin on its other edge in the run: GATE falling, or RESET_B rising."""
    pin = {"enable": plan.enable, "clear": plan.clear}[run["kind"]]
    fast = ramp(plan.index["slew"][0]) if run["kind"] == "enable" else ramp(run["slew"])
    start = times["other"] - fast
    stop = times["other"] + SETTLE_UNITS * times["unit"]
    return window_charge(wave.time, wave.amperes[session.node(pin)], start, stop)


def simulate(plan, folder, netlist):
    """One session of the plan; its parsed log."""
    folder = pathlib.Path(folder)
    where = f"{plan.model.name} at {plan.corner['name']}"
    try:
        log = session.batch(folder, plan.deck(netlist))
    except session.SessionError as error:
        raise LatchError(f"{where}: {error}") from None
    if re.search(r"(?im)^\s*(error|.*timestep too small|.*singular matrix)", log):
        raise LatchError(f"{where}: ngspice reported an error, see {folder / 'ngspice.log'}")
    return parse_log(log, plan)


def run_wave(plan, number, folder):
    pins = plan.model.inputs + [plan.output]
    probes = [f"v({session.node(pin)})" for pin in pins]
    probes += [f"i(v{session.node(pin)})" for pin in plan.model.inputs + plan.model.supplies]
    return session.parse_waves(pathlib.Path(folder) / f"run{number}.txt", probes, 0)


def characterise(model, corner, index, folder, netlist):
    plan = build_plan(model, corner, index)
    return results(model, corner, index, plan, simulate(plan, folder, netlist), folder)


def characterise_point(model, corner, slew, load, folder, netlist, probe_phase=PROBE_PHASE,
                       leakage_settle=LEAKAGE_SETTLE):
    plan = table_point_plan(model, corner, slew, load, probe_phase, leakage_settle)
    return results(model, corner, plan.index, plan, simulate(plan, folder, netlist), folder)


def results(model, corner, index, plan, log, folder):
    supply, slews, loads = plan.supply, index["slew"], index["load"]
    figures, charges = {}, {}
    for number, run in enumerate(plan.runs):
        if run["kind"] == "leakage":
            continue
        times = log["runs"][number]
        wave = run_wave(plan, number, folder)
        where = (f"{model.name} at {corner['name']}, {run['kind']} run {number}, slew {run['slew']:.3g}, "
                 f"load {run['load']:.3g}")
        figures[number] = table_figures(plan, run, wave, times, where)
        if ((run["kind"] == "enable" or (run["kind"] == "clear" and not run["rising"]))
                and run["slew"] == slews[0] and run["load"] == loads[0]):
            charges[(run["kind"], run["rising"])] = other_charge(plan, run, wave, times)

    def table(kind, rising, key):
        rows = []
        for slew in slews:
            rows.append([next(figures[n][key] for n, run in enumerate(plan.runs)
                              if run["kind"] == kind and run["rising"] == rising and run["slew"] == slew
                              and run["load"] == load) for load in loads])
        return rows

    arcs = []
    for kind, related, sense, timing_type, edges in (
            ("data", plan.data, "positive_unate", "combinational", (True, False)),
            ("enable", plan.enable, "non_unate", "rising_edge", (True, False)),
            ("clear", plan.clear, "positive_unate", "clear", (True, False))):
        tables = {}
        for rising in edges:
            edge = "rise" if rising else "fall"
            tables[f"cell_{edge}"] = table(kind, rising, "delay")
            tables[f"{edge}_transition"] = table(kind, rising, "slew")
            tables[f"{edge}_power"] = table(kind, rising, "energy")
        arcs.append({"pin": plan.output, "related": related, "sense": sense, "type": timing_type, "tables": tables})

    values = {}
    for number, search in enumerate(plan.searches):
        where = (f"{model.name} at {corner['name']}, {search['kind']} of a {'rise' if search['edge'] else 'fall'}, "
                 f"slews {search['data_slew']:.3g} and {search['clock_slew']:.3g}")
        values[number] = constraint_value(search, log["searches"][number], where)
    grid, line = constraint_tables(plan.searches, values, plan.constraint_slews)

    constraints = [
        {"pin": plan.data, "related": plan.enable, "type": "setup_falling",
         "tables": {"rise_constraint": grid("setup", 1), "fall_constraint": grid("setup", 0)}},
        {"pin": plan.data, "related": plan.enable, "type": "hold_falling",
         "tables": {"rise_constraint": grid("hold", 1), "fall_constraint": grid("hold", 0)}},
        {"pin": plan.clear, "related": plan.enable, "type": "recovery_falling",
         "tables": {"rise_constraint": grid("recovery", 1)}},
        {"pin": plan.clear, "related": plan.enable, "type": "removal_falling",
         "tables": {"rise_constraint": grid("removal", 1)}},
        {"pin": plan.enable, "related": plan.enable, "type": "min_pulse_width",
         "tables": {"rise_constraint": longer(line("enable_width", 1), line("enable_width", 0))}},
        {"pin": plan.clear, "related": plan.clear, "type": "min_pulse_width",
         "tables": {"fall_constraint": line("clear_width", 0)}},
    ]

    capacitance = {}
    smallest = [(n, run) for n, run in enumerate(plan.runs)
                if run["kind"] != "leakage" and run["slew"] == slews[0] and run["load"] == loads[0]]
    for n, run in smallest:
        if run["kind"] == "data":
            capacitance.setdefault(plan.data, {})["rise" if run["rising"] else "fall"] = abs(figures[n]["charge"]) / supply
    gate_rise = [abs(figures[n]["charge"]) for n, run in smallest if run["kind"] == "enable"]
    capacitance[plan.enable] = {"rise": max(gate_rise) / supply,
                                "fall": max(abs(c) for (kind, _), c in charges.items() if kind == "enable") / supply}
    clear_fall = [abs(figures[n]["charge"]) for n, run in smallest if run["kind"] == "clear" and not run["rising"]]
    capacitance[plan.clear] = {"fall": max(clear_fall) / supply,
                               "rise": max(abs(c) for (kind, _), c in charges.items() if kind == "clear") / supply}

    leakage = []
    for number, run in enumerate(plan.runs):
        if run["kind"] != "leakage":
            continue
        state, measured = run["state"], log["leakage"][number]
        held = measured["q"] > supply / 2
        if held != bool(state[plan.output]) or abs(measured["q"] - state[plan.output] * supply) > PASS_SHARE * supply:
            raise LatchError(f"{model.name} at {corner['name']}: leakage state {function.when_text(state)} "
                             f"ends with {plan.output} at {measured['q']:.4g} V")
        leakage.append({"when": function.when_text(state), "watts": measured["watts"]})

    return {"cell": model.name, "corner": corner, "sequential": True,
            "index": {"slew": slews, "load": loads, "constraint": plan.constraint_slews},
            "unit": log["probe"]["unit"], "arcs": arcs, "constraints": constraints,
            "capacitance": capacitance, "leakage": leakage}
