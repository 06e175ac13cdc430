"""Strike bench of a hardened latch: one 50 fC hit on each internal node, in hold and as it closes, or a
larger hit on two storage nodes at once in hold."""

import argparse
import dataclasses
import itertools
import math
import os
import pathlib
import re
import sys

import numpy

from unflipped_rows.characterise import cell as cell_model, session
from unflipped_rows.views.lef import subckt_ports

ROOT = pathlib.Path(__file__).resolve().parents[2]

# double-exponential pulse
CHARGE = 50e-15
RISE = 5e-12
FALL = 50e-12
RISE_POINTS = 12
TAIL_RATIO = 1.15
TAIL_FALLS = 12

OFFSETS = (2e-9, 10e-9, 40e-9)
SETTLE_SHARE = 0.1
EDGE = 5e-9
START = 50e-9
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16"
STEPS = 50

# Time after each strike before the cell is judged, per section, and the bench fails if a case recovers
# later than a quarter of it. They were set at four times the slowest recovery of the first, 84-device
# cell on its extraction (336 ns at tt, 2015 ns at ss, 4687 ns at sf), and the 36-device cell takes at most
# a tenth of each (see Hardening, section Strike bench).
WINDOW = {"tt": 2e-6, "ss": 12e-6, "ff": 1e-6, "sf": 28e-6, "fs": 4e-6}
WINDOW_SHARE = 0.25
HELD_SECTION = "fs"

# Pair bench. The charge is well above every pair's flipping charge on the schematic (see Hardening, section
# Pair strikes). A held case close to its threshold can take microseconds to settle (8.5 us at sf at 150 fC),
# so the windows are twice the single-node ones and a quarter of each holds every recovery seen from 50 fC
# to 2 pC.
PAIR_CHARGE = 1e-12
PAIR_CHARGE_RANGE_FC = (1, 10000)
PAIR_WINDOW = {"tt": 4e-6, "ss": 24e-6, "ff": 2e-6, "sf": 56e-6, "fs": 8e-6}


class StrikeError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    scenario: str
    value: int
    node: str
    kind: str
    strike: float


@dataclasses.dataclass(frozen=True)
class PairCase:
    name: str
    scenario: str
    value: int
    nodes: tuple
    kinds: tuple
    strike: float
    charge: float = PAIR_CHARGE

    @property
    def label(self):
        return f"q{self.value} {self.nodes[0]} {self.nodes[1]}"


@dataclasses.dataclass(frozen=True)
class Scenario:
    name: str
    value: int
    offset: float


# pulse

def current(t, charge=CHARGE, rise=RISE, fall=FALL):
    return charge / (fall - rise) * (math.exp(-t / fall) - math.exp(-t / rise))


def pulse(charge=CHARGE, rise=RISE, fall=FALL):
    """PWL corners of the double exponential from t = 0, fine over the rise and geometric over the tail."""
    times = [rise * 2 * k / RISE_POINTS for k in range(RISE_POINTS + 1)]
    step = rise * 2
    while step * TAIL_RATIO < TAIL_FALLS * fall:
        step *= TAIL_RATIO
        times.append(step)
    times.append(TAIL_FALLS * fall)
    points = [(t, current(t, charge, rise, fall)) for t in times]
    points[-1] = (points[-1][0], 0.0)
    return points


def pulse_charge(points):
    return sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))


def pwl_text(points):
    return " ".join(f"{t:.12g} {value:.6g}" for t, value in points)


# settle rule

def judge(levels, expected, supply, share=SETTLE_SHARE):
    """('held' or 'flipped', margin in volts) of the storage levels at the end of a window.

    Every storage node must lie within share of the supply from a rail: the expected rails are a hold, the
    opposite ones a flip, and anything else is unsettled, which raises."""
    band = share * supply
    margins = {}
    for outcome, wanted in (("held", expected), ("flipped", {node: 1 - level for node, level in expected.items()})):
        distances = [band - abs(levels[node] - wanted[node] * supply) for node in wanted]
        margins[outcome] = min(distances)
    for outcome in ("held", "flipped"):
        if margins[outcome] >= 0:
            return outcome, margins[outcome]
    shown = ", ".join(f"{node} {levels[node]:.3f} V" for node in expected)
    raise StrikeError(f"unsettled: {shown} are not all within {share:.0%} of a rail")


def recovery(time, waves, expected, supply, after, share=SETTLE_SHARE):
    """Time from after until every storage node is last back within share of its expected rail."""
    band = share * supply
    outside = numpy.zeros(len(time), dtype=bool)
    for node, level in expected.items():
        outside |= numpy.abs(waves[node] - level * supply) > band
    outside &= time >= after
    if not outside.any():
        return 0.0
    return float(time[numpy.flatnonzero(outside)[-1]] - after)


# cell and netlist

def latch_pins(model):
    """(data pin, (enable pin, active level), (clear pin, clearing level)) from the cell's [latch]."""
    def pin(text):
        found = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", text)
        if not found:
            raise StrikeError(f"{model.name}: latch pin {text!r} is not a pin or its complement")
        return found[2], 0 if found[1] else 1
    data, level = pin(model.latch["data_in"])
    if level != 1:
        raise StrikeError(f"{model.name}: data_in {model.latch['data_in']!r} is inverted")
    return data, pin(model.latch["enable"]), pin(model.latch["clear"])


def strike_nodes(model, netlist):
    """[(node, kind)] of every internal node of the netlist and each diffusion kind it has, in the cell's order.

    The netlist's internal nodes and the cell's node list must be the same set. Names are compared without
    case, as ngspice reads them, because Magic writes the extracted nets in lower case."""
    ports = {port.upper() for port in model.ports}
    internal, spelled = {}, {}
    for net, kinds in cell_model.schematic_nets(netlist, model.name).items():
        if net.upper() not in ports:
            internal.setdefault(net.upper(), set()).update(kinds)
            spelled.setdefault(net.upper(), net)
    listed = {node.upper(): node for node in model.strike.nodes}
    unknown = sorted(listed[key] for key in set(listed) - set(internal))
    if unknown:
        raise StrikeError(f"{model.name}: strike nodes {unknown} are not nets of {netlist}")
    unlisted = sorted(spelled[key] for key in set(internal) - set(listed))
    if unlisted:
        raise StrikeError(f"{model.name}: internal nets {unlisted} of {netlist} are not in the strike node list")
    found = []
    for key, node in listed.items():
        if not internal[key]:
            raise StrikeError(f"{model.name}: node {node} has no diffusion to strike")
        found += [(node, kind) for kind in sorted(internal[key])]
    return found


def scenarios(selected=None):
    found = [Scenario(f"hold{value}", value, None) for value in (1, 0)]
    found += [Scenario(f"edge{value}_{offset * 1e9:g}ns", value, offset) for value in (1, 0) for offset in OFFSETS]
    if selected is None:
        return found
    unknown = sorted(set(selected) - {scenario.name for scenario in found})
    if unknown:
        raise StrikeError(f"unknown scenarios {unknown}")
    return [scenario for scenario in found if scenario.name in selected]


def levels_for(model, value):
    return {node: level if value else 1 - level for node, level in model.strike.storage.items()}


def pair_cases(model, value, strike, charge=PAIR_CHARGE):
    """Every unordered pair of storage nodes in the order of the storage table, each struck on its off diffusion."""
    cases = []
    for first, second in itertools.combinations(model.strike.storage, 2):
        kinds = (model.strike.kind(first, value), model.strike.kind(second, value))
        cases.append(PairCase(f"pair{value}_{first}_{second}", f"hold{value}", value, (first, second), kinds, strike,
                              charge))
    return cases


# deck

class Deck:
    def __init__(self, model, corner, header, netlist, selected=None, windows=WINDOW):
        self.selected = {scenario.name for scenario in scenarios(selected)}
        self.model = model
        self.corner = corner
        self.supply = corner["vdd"]
        self.window = windows[corner["process"]]
        self.data, self.enable, self.clear = latch_pins(model)
        self.header = header
        self.netlist = netlist
        self.nodes = []

    def level(self, pin, active):
        _, level = pin
        return self.supply * (level if active else 1 - level)

    def times(self):
        """Fixed times: the pins' first edge, when D turns in hold, and when every strike lands."""
        window = self.window
        return START, START + window / 8, START + window / 4

    def probes(self):
        return " ".join(f"v(xdut.{node.lower()})" for node in self.model.strike.nodes)

    def top(self):
        s = self.supply
        lines = [f"* strike bench of {self.model.name} at {self.corner['name']}"]
        lines += [f".include \"{self.header}\"", f".include \"{self.netlist}\""]
        ports = subckt_ports(self.netlist, self.model.name)
        lines.append(f"xdut {' '.join(port.lower() for port in ports)} {self.model.name}")
        driven = (self.data, self.enable[0], self.clear[0])
        for port in ports:
            if port in cell_model.SUPPLIES:
                lines.append(f"v{port.lower()} {port.lower()} 0 {session.SUPPLY_LEVELS[port] * s:.6g}")
            elif port in driven:
                lines.append(f"v{port.lower()} {port.lower()} 0 pwl(0 0 1 0)")
            else:
                lines.append(f"c{port.lower()} {port.lower()} 0 2f")
        for node in self.model.strike.nodes:
            lines.append(f"i_{node.lower()} xdut.{node.lower()} 0 pwl(0 0 1 0)")
        for node, enables in self.model.strike.enables.items():
            for enable, level in enables.items():
                rail = "vpwr" if level else "vgnd"
                switch = f"s_{node.lower()}_{enable.lower()}"
                lines.append(f"{switch} xdut.{enable.lower()} {rail} force_{node.lower()} 0 forcing")
            lines.append(f"vforce_{node.lower()} force_{node.lower()} 0 pwl(0 0 1 0)")
        lines.append(".model forcing sw vt=0.5 vh=0 ron=1k roff=1e15")
        lines.append(f".option {OPTIONS}")
        return lines

    def pins(self, data_points, enable_points):
        clear = self.level(self.clear, False)
        return [f"alter @v{self.data.lower()}[pwl] = [ {data_points} ]",
                f"alter @v{self.enable[0].lower()}[pwl] = [ {enable_points} ]",
                f"alter @v{self.clear[0].lower()}[pwl] = [ 0 {clear:.6g} 1 {clear:.6g} ]"]

    def tran(self, stop):
        longest = stop / STEPS
        return f"tran {longest / 10:.6g} {stop:.9g} 0 {longest:.6g}"

    def ramp(self, time, before, after):
        """PWL corners of a pin edge that starts at time, a number or a control variable."""
        if isinstance(time, str):
            return f"$&{time} {before:.6g} $&{time}_end {after:.6g}"
        return f"{time:.9g} {before:.6g} {time + EDGE:.9g} {after:.6g}"

    def hold_pins(self, value):
        """PWL of D and the enable pin in hold: GATE falls at the start and D turns to the other value after."""
        s = self.supply
        start, hold_data, _ = self.times()
        on, off = self.level(self.enable, True), self.level(self.enable, False)
        new, old = value * s, (1 - value) * s
        return f"0 {new:.6g} {self.ramp(hold_data, new, old)}", f"0 {on:.6g} {self.ramp(start, on, off)}"

    def reference(self, name, data, enable, stop, strike):
        """A run without a strike, whose node levels just before the strike decide which cases can act."""
        lines = self.pins(data, enable) + [self.tran(stop)]
        for node in self.model.strike.nodes:
            lines.append(f"meas tran level_{node.lower()} find v(xdut.{node.lower()}) at={strike:.9g}")
            lines.append(f"set level_{name}_{node.lower()} = \"$&level_{node.lower()}\"")
        return lines + [f"wrdata ref_{name}.txt {self.probes()}", "destroy all"]

    def control(self):
        s, window = self.supply, self.window
        start, _, strike = self.times()
        on, off = self.level(self.enable, True), self.level(self.enable, False)
        lines = [".control", "set wr_singlescale"]
        cases = []

        # write from the other value: the write time and the enables' closing delay
        for value in (1, 0):
            new, old = value * s, (1 - value) * s
            close = start + window / 4
            data = f"0 {old:.6g} {self.ramp(start, old, new)} {self.ramp(start + window / 2, new, old)}"
            enable = f"0 {on:.6g} {self.ramp(close, on, off)}"
            lines += self.pins(data, enable) + [self.tran(start + window)]
            levels = levels_for(self.model, value)
            settles, closes = [], []
            for node in levels:
                edge, threshold = ("rise", (1 - SETTLE_SHARE) * s) if levels[node] else ("fall", SETTLE_SHARE * s)
                lines.append(f"meas tran settle_{node.lower()} when v(xdut.{node.lower()})={threshold:.6g} {edge}=1")
                settles.append(f"settle_{node.lower()}")
            for enables in self.model.strike.enables.values():
                for enable, level in enables.items():
                    edge = "fall" if level else "rise"
                    lines.append(f"meas tran close_{enable.lower()} when v(xdut.{enable.lower()})={s / 2:.6g} {edge}=1")
                    closes.append(f"close_{enable.lower()}")
            lines += self.latest(f"write{value}", settles, start + EDGE / 2)
            lines += self.latest(f"close{value}", closes, close + EDGE / 2)
            lines += [f"set write{value} = \"$&write{value}\"", f"set close{value} = \"$&close{value}\"",
                      f"echo \"reference write{value} write $write{value} close $close{value}\"",
                      f"wrdata ref_write{value}.txt {self.probes()}", "destroy all"]

        # hold with D opposite
        for value in (1, 0):
            name = f"hold{value}"
            if name not in self.selected:
                continue
            data, enable = self.hold_pins(value)
            lines += self.reference(name, data, enable, strike + window, strike)
            lines += self.pins(data, enable)
            for node, kind in self.nodes:
                case = Case(f"{name}_{node}_{kind}", name, value, node, kind, strike)
                cases.append(case)
                lines += self.strike_run(case, strike + window)

        # closing edge: D turns two write times before the strike, and GATE falls so that the enables close
        # offset after it
        for value in (1, 0):
            new, old = value * s, (1 - value) * s
            for offset in OFFSETS:
                name = f"edge{value}_{offset * 1e9:g}ns"
                if name not in self.selected:
                    continue
                lines += [f"let turn = {strike - EDGE / 2:.9g} - 2 * $write{value}",
                          f"let turn_end = turn + {EDGE:.9g}",
                          f"let fall = {strike + offset - EDGE / 2:.9g} - $close{value}",
                          f"let fall_end = fall + {EDGE:.9g}",
                          "if turn < 0", f"echo \"error: {name}: two write times do not fit before the strike\"", "end"]
                data = f"0 {old:.6g} {self.ramp('turn', old, new)}"
                enable = f"0 {on:.6g} {self.ramp('fall', on, off)}"
                stop = strike + offset + window
                lines += self.reference(name, data, enable, stop, strike)
                lines += self.pins(data, enable)
                for node, kind in self.nodes:
                    case = Case(f"{name}_{node}_{kind}", name, value, node, kind, strike)
                    cases.append(case)
                    lines += self.strike_run(case, stop)
        lines += ["quit", ".endc", ".end", ""]
        return lines, cases

    @staticmethod
    def latest(result, names, origin):
        """Control lines that set result to the latest of the measured times, less origin."""
        lines = [f"let times = vector({len(names)})"]
        lines += [f"let times[{index}] = {name}" for index, name in enumerate(names)]
        return lines + [f"let {result} = vecmax(times) - {origin:.9g}"]

    @staticmethod
    def hit(node, kind, time, charge=CHARGE):
        """Control lines that put the pulse on node at time and that take it off again.

        The current leaves the node on an n diffusion and enters it on a p diffusion."""
        sign = 1 if kind == "n" else -1
        shape = [(time + t, sign * value) for t, value in pulse(charge)]
        source = f"@i_{node.lower()}[pwl]"
        return f"alter {source} = [ 0 0 {pwl_text(shape)} ]", f"alter {source} = [ 0 0 1 0 ]"

    def strike_run(self, case, stop):
        """The case's run, or a skip line when its node already sits at the rail the strike drives it to."""
        if case.kind == "n":
            skip = f"< {SETTLE_SHARE * self.supply:.6g}"
        else:
            skip = f"> {(1 - SETTLE_SHARE) * self.supply:.6g}"
        on, off = self.hit(case.node, case.kind, case.strike)
        return [f"if $level_{case.scenario}_{case.node.lower()} {skip}", f"echo \"skip {case.name}\"", "else",
                on, self.tran(stop), f"wrdata {case.name}.txt {self.probes()}", "destroy all", off, "end"]

    def pair_control(self, charge=PAIR_CHARGE):
        """Every pair of storage nodes struck at the same instant with charge each, in hold with D opposite."""
        _, _, strike = self.times()
        lines, cases = [".control", "set wr_singlescale"], []
        for value in (1, 0):
            name = f"hold{value}"
            if name not in self.selected:
                continue
            data, enable = self.hold_pins(value)
            lines += self.reference(name, data, enable, strike + self.window, strike)
            lines += self.pins(data, enable)
            for case in pair_cases(self.model, value, strike, charge):
                hits = [self.hit(node, kind, strike, charge) for node, kind in zip(case.nodes, case.kinds)]
                lines += [on for on, _ in hits]
                lines += [self.tran(strike + self.window), f"wrdata {case.name}.txt {self.probes()}", "destroy all"]
                lines += [off for _, off in hits]
                cases.append(case)
        return lines + ["quit", ".endc", ".end", ""], cases

    def held_control(self, held):
        """One storage node's enables held at their write levels for held seconds, in hold with D opposite."""
        window = self.window
        _, _, strike = self.times()
        lines, runs = [".control", "set wr_singlescale"], []
        for value in (1, 0):
            lines += self.pins(*self.hold_pins(value))
            for node in self.model.strike.enables:
                name = f"held{value}_{node}"
                source = f"@vforce_{node.lower()}[pwl]"
                runs.append((name, value))
                lines += [f"alter {source} = [ 0 0 {self.ramp(strike, 0, 1)} {self.ramp(strike + held, 1, 0)} ]",
                          self.tran(strike + held + window), f"wrdata {name}.txt {self.probes()}", "destroy all",
                          f"alter {source} = [ 0 0 1 0 ]"]
        return lines + ["quit", ".endc", ".end", ""], runs

    def text(self, nodes):
        self.nodes = nodes
        lines = self.top()
        control, cases = self.control()
        return "\n".join(lines + control), cases


# results

def read_waves(path, nodes):
    """(time, {node: volts}) of a wrdata file written with the deck's probes."""
    try:
        text = pathlib.Path(path).read_text()
        if not text.strip():
            raise StrikeError(f"{path}: holds no samples")
        data = numpy.loadtxt(text.splitlines(), ndmin=2)
    except (OSError, ValueError) as error:
        raise StrikeError(f"{path}: cannot read the waveforms ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(nodes) + 1:
        raise StrikeError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, not {len(nodes) + 1} columns")
    if not numpy.all(numpy.isfinite(data)):
        raise StrikeError(f"{path}: a waveform is not finite")
    return data[:, 0], {node: data[:, column] for column, node in enumerate(nodes, 1)}


def read_log(text, cases):
    """The cases the log says were skipped, and the write and closing times of each value."""
    read_log_errors(text)
    names = {case.name for case in cases}
    skipped = set()
    for found in re.finditer(r"(?m)^skip (\S+)\s*$", text):
        if found[1] not in names:
            raise StrikeError(f"the log skips an unknown case {found[1]}")
        skipped.add(found[1])
    timing = {}
    for value in (1, 0):
        found = re.search(rf"(?m)^reference write{value} write (\S+) close (\S+)\s*$", text)
        if not found:
            raise StrikeError(f"the log has no write and closing times of value {value}")
        try:
            timing[value] = (float(found[1]), float(found[2]))
        except ValueError:
            raise StrikeError(f"the write and closing times of value {value} are not numbers: {found[0]!r}") from None
        if not all(0 < figure < 1e-3 for figure in timing[value]):
            raise StrikeError(f"the write and closing times of value {value} are out of range: {found[0]!r}")
    return skipped, timing


@dataclasses.dataclass
class Result:
    case: Case
    outcome: str
    margin: float
    recovery: float
    node_recovery: float = None


def node_recovery(time, wave, reference_time, reference, supply, after, share=SETTLE_SHARE):
    """Time from after until the struck node is last back within share of the supply of its run without a strike."""
    outside = (numpy.abs(wave - numpy.interp(time, reference_time, reference)) > share * supply) & (time >= after)
    if not outside.any():
        return 0.0
    return float(time[numpy.flatnonzero(outside)[-1]] - after)


def stored_reference(model, corner, folder, scenario):
    """(time, waves) of a scenario's run without a strike, which must store the scenario's value."""
    time, waves = read_waves(folder / f"ref_{scenario.name}.txt", list(model.strike.nodes))
    expected = levels_for(model, scenario.value)
    outcome, _ = judge({node: waves[node][-1] for node in expected}, expected, corner["vdd"])
    if outcome != "held":
        raise StrikeError(f"{scenario.name}: without a strike the cell does not store {scenario.value}")
    return time, waves


def settled_run(model, corner, folder, case, windows=WINDOW):
    """(Result without a node recovery, time, waves) of one case's run by the settle rule."""
    supply, window = corner["vdd"], windows[corner["process"]]
    time, waves = read_waves(folder / f"{case.name}.txt", list(model.strike.nodes))
    expected = levels_for(model, case.value)
    try:
        outcome, margin = judge({node: waves[node][-1] for node in expected}, expected, supply)
    except StrikeError as error:
        raise StrikeError(f"{case.name}: {error}") from None
    settled = recovery(time, waves, expected, supply, case.strike) if outcome == "held" else float("nan")
    if settled > WINDOW_SHARE * window:
        raise StrikeError(f"{case.name}: recovers {settled * 1e9:.0f} ns after the strike, over a quarter of "
                          f"the {window * 1e9:.0f} ns window")
    return Result(case, outcome, margin, settled), time, waves


def analyse(model, corner, folder, cases, log_text, selected=None):
    supply = corner["vdd"]
    skipped, timing = read_log(log_text, cases)
    references = {scenario.name: stored_reference(model, corner, folder, scenario) for scenario in scenarios(selected)}
    results = []
    for case in cases:
        if case.name in skipped:
            continue
        result, time, waves = settled_run(model, corner, folder, case)
        reference_time, reference_waves = references[case.scenario]
        result.node_recovery = node_recovery(time, waves[case.node], reference_time, reference_waves[case.node],
                                             supply, case.strike)
        results.append(result)
    missing = [case.name for case in cases if case.name not in skipped and not (folder / f"{case.name}.txt").exists()]
    if missing:
        raise StrikeError(f"cases {missing[:3]} have neither waveforms nor a skip line")
    return results, skipped, timing


def run_ngspice(folder, text):
    try:
        return session.batch(folder, text, stale="*.txt")
    except session.SessionError as error:
        raise StrikeError(str(error)) from None


def pair_results(model, corner, folder, cases, log_text):
    """Results of the pair cases, after each stored value's run without a strike is found to hold it."""
    read_log_errors(log_text)
    for scenario in scenarios(sorted({case.scenario for case in cases})):
        stored_reference(model, corner, folder, scenario)
    return [settled_run(model, corner, folder, case, PAIR_WINDOW)[0] for case in cases]


def pair_report(results):
    """Printed lines of the pair mode: each case, each flipped pair and the totals."""
    if not results:
        raise StrikeError("no pair case ran")
    lines = [f"pair_charge_fc = {results[0].case.charge * 1e15:g}"]
    for result in results:
        line = f"pair {result.case.label}: {result.outcome}, margin {result.margin * 1e3:.4g} mV"
        if result.outcome == "held":
            line += f", recovery {result.recovery * 1e9:.4g} ns"
        lines.append(line)
    flips = [result for result in results if result.outcome == "flipped"]
    lines += [f"flipped pair: {result.case.label}" for result in flips]
    held = [result.recovery for result in results if result.outcome == "held"]
    lines += [f"pair_cases = {len(results)}", f"pair_flips = {len(flips)}",
              f"pair_least_margin_mv = {min(result.margin for result in results) * 1e3:.4g}",
              f"pair_longest_recovery_ns = {max(held or [0]) * 1e9:.4g}"]
    return lines


def held_results(model, corner, folder, runs, log_text):
    read_log_errors(log_text)
    supply = corner["vdd"]
    nodes = list(model.strike.nodes)
    found = []
    for name, value in runs:
        time, waves = read_waves(folder / f"{name}.txt", nodes)
        expected = levels_for(model, value)
        try:
            found.append((name,) + judge({node: waves[node][-1] for node in expected}, expected, supply))
        except StrikeError as error:
            raise StrikeError(f"{name}: {error}") from None
    return found


def read_log_errors(text):
    found = re.search(r"(?im)^.*\b(error|timestep too small|singular matrix|simulation interrupted)\b.*$", text)
    if found:
        raise StrikeError(f"ngspice reported: {found[0].strip()}")


def corner_from_environment(options):
    """The corner, header and netlist that signoff hands a command, or those given on the command line."""
    if "SIGNOFF_CORNER" in os.environ:
        try:
            corner = {"name": os.environ["SIGNOFF_CORNER"], "process": os.environ["SIGNOFF_PROCESS"],
                      "vdd": float(os.environ["SIGNOFF_VDD"])}
            header, netlist = pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        except (KeyError, ValueError) as error:
            raise StrikeError(f"signoff's environment is incomplete or garbled: {error}") from None
        return corner, header, netlist, folder
    if not options.corner or not options.netlist:
        raise StrikeError("outside signoff, give --corner and --netlist")
    process = options.corner.split("_")[0]
    corner = {"name": options.corner, "process": process, "vdd": options.vdd}
    folder = pathlib.Path(options.out) / options.corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".lib \"{session.model_library()}\" {process}\n.temp 25\n")
    return corner, header, pathlib.Path(options.netlist).resolve(), folder


def pair_bench(model, corner, deck, netlist, folder, charge):
    struck = set(strike_nodes(model, netlist))
    control, cases = deck.pair_control(charge)
    for case in cases:
        for node, kind in zip(case.nodes, case.kinds):
            if (node, kind) not in struck:
                raise StrikeError(f"{model.name}: storage node {node} has no {kind} diffusion in {netlist}")
    results = pair_results(model, corner, folder, cases, run_ngspice(folder, "\n".join(deck.top() + control)))
    for line in pair_report(results):
        print(line)
    return 0


def held_write(model, corner, deck, folder, duration):
    control, runs = deck.held_control(duration)
    found = held_results(model, corner, folder, runs, run_ngspice(folder, "\n".join(deck.top() + control)))
    for name, outcome, _ in found:
        if outcome == "flipped":
            print(f"flipped: {name}")
    print(f"held_ns = {duration * 1e9:.4g}")
    print(f"held_flips = {sum(outcome == 'flipped' for _, outcome, _ in found)}")
    print(f"held_margin_mv = {min(margin for _, _, margin in found) * 1e3:.4g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m unflipped_rows.hardening.strike")
    parser.add_argument("cell")
    parser.add_argument("--corner", help="outside signoff: a corner name such as tt_025C_0v50")
    parser.add_argument("--netlist", help="outside signoff: the netlist holding the cell's subcircuit")
    parser.add_argument("--vdd", type=float, default=0.5)
    parser.add_argument("--root", default=str(ROOT), help="the folder holding cells/")
    parser.add_argument("--out", default=str(ROOT / "build" / "strike"))
    parser.add_argument("--held", type=float, help="run only the held write, for this many seconds, to probe "
                        "how long a forced node is held")
    parser.add_argument("--pairs", action="store_true", help="strike every pair of storage nodes at once in "
                        "hold, each on the diffusion that is off, instead of one node at a time")
    parser.add_argument("--charge", type=float, help=f"the pair mode's charge on each node in fC (default "
                        f"{PAIR_CHARGE * 1e15:g}); single nodes are always struck with {CHARGE * 1e15:g} fC")
    parser.add_argument("--scenario", action="append", help="strike only in this scenario, such as hold1 or "
                        "edge0_10ns; signoff runs every scenario")
    options = parser.parse_args(argv)

    model = cell_model.load(options.cell, root=options.root)
    if model.strike is None or model.latch is None:
        raise StrikeError(f"{model.name} has no [strike] or [latch] description")
    corner, header, netlist, folder = corner_from_environment(options)
    if corner["process"] not in WINDOW:
        raise StrikeError(f"no strike window for section {corner['process']!r}")
    if options.charge is not None and not options.pairs:
        raise StrikeError("--charge sets the pair mode's charge; single nodes are struck with "
                          f"{CHARGE * 1e15:g} fC")
    if options.pairs:
        if options.held is not None:
            raise StrikeError("--pairs and --held are separate runs")
        low, high = PAIR_CHARGE_RANGE_FC
        if options.charge is not None and not low <= options.charge <= high:
            raise StrikeError(f"a pair charge of {options.charge:g} fC, outside {low:g} to {high:g} fC")
        charge = PAIR_CHARGE if options.charge is None else options.charge * 1e-15
        deck = Deck(model, corner, header, netlist, options.scenario, PAIR_WINDOW)
        edges = sorted(name for name in deck.selected if not name.startswith("hold"))
        if options.scenario and edges:
            raise StrikeError(f"the pair mode runs in hold only, not in {edges}")
        return pair_bench(model, corner, deck, netlist, folder / "pairs", charge)
    deck = Deck(model, corner, header, netlist, options.scenario)
    if options.held is not None:
        if options.held <= 0:
            raise StrikeError(f"a held write of {options.held} s")
        return held_write(model, corner, deck, folder / "held", options.held)
    text, cases = deck.text(strike_nodes(model, netlist))
    results, skipped, timing = analyse(model, corner, folder, cases, run_ngspice(folder, text), options.scenario)
    if not results:
        raise StrikeError("no strike case ran")

    flips = [result for result in results if result.outcome == "flipped"]
    for result in flips:
        print(f"flipped: {result.case.name}")
    held = [result for result in results if result.outcome == "held"]
    enable = [result.node_recovery for result in results
              if model.strike.nodes[result.case.node] == "enable" and result.case.scenario.startswith("hold")]
    print(f"cases = {len(results)}")
    print(f"skipped = {len(skipped)}")
    print(f"flips = {len(flips)}")
    print(f"least_margin_mv = {min(result.margin for result in results) * 1e3:.4g}")
    print(f"longest_recovery_ns = {max([result.recovery for result in held] or [0]) * 1e9:.4g}")
    print(f"enable_recovery_ns = {max(enable or [0]) * 1e9:.4g}")
    for value, (write, close) in timing.items():
        print(f"write{value}_ns = {write * 1e9:.4g}")
        print(f"close{value}_ns = {close * 1e9:.4g}")

    if corner["process"] == HELD_SECTION and options.scenario is None:
        if not enable:
            raise StrikeError("no enable strike ran, so no recovery sets the held write")
        held_write(model, corner, deck, folder / "held", 2 * max(enable))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StrikeError, cell_model.CellError, session.SessionError) as error:
        print(f"strike: {error}", file=sys.stderr)
        sys.exit(2)
