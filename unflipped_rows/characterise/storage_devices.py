"""Storage devices: the transistor sizes a latch writes, holds and resets with at 0.5 V."""

import argparse
import csv
import math
import pathlib
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from unflipped_rows import rules as rule_table
from unflipped_rows.characterise import session

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "storage_devices"
SCHEMATIC = ROOT / "cells" / "DLRTP_DICE" / "DLRTP_DICE.spice"
BENCH = ROOT / "benches" / "dice_function.sp"
SUBCKT = "DLRTP_DICE"

SUPPLY = 0.5
TEMPERATURE = 25.0
SECTIONS = ("tt", "ss", "ff", "sf", "fs")
MISMATCH_SECTIONS = ("tt", "fs")
SAMPLES = 30
FIRST_SEED = 1
LEAKAGE_SECTION = "tt"
WORKERS = 3

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"

# storage node levels relative to Q
STORAGE_NODES = {"X1": 1, "X2": 0, "X3": 1, "X4": 0}
LEVEL_SHARE = 0.1
GMIN_STEPS = 10

FIGURES = ("failures", "margin_mv")
MODEL = re.compile(r"sky130_fd_pr__([np])fet_\w+", re.IGNORECASE)
ERRORS = re.compile(r"(?im)^\s*(error|.*timestep too small|.*singular matrix|.*iteration limit reached)")


class StorageError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    width: float
    length: float

    @property
    def label(self):
        flavour = self.model.removeprefix("sky130_fd_pr__").replace("_01v8", "")
        return f"{flavour} {self.width:.2f}/{self.length:.2f}"


@dataclass(frozen=True)
class Candidate:
    nfet: Device
    pfet: Device

    @property
    def label(self):
        return f"{self.nfet.label} {self.pfet.label}"

    @property
    def folder(self):
        return (f"n{self.nfet.width:.2f}x{self.nfet.length:.2f}_"
                f"p{self.pfet.width:.2f}x{self.pfet.length:.2f}").replace(".", "")


CANDIDATES = tuple(Candidate(Device(NFET, 0.42, nfet_length), Device(PFET, pfet_width, 0.8))
                   for nfet_length in (0.35, 0.5) for pfet_width in (0.42, 0.63))


# Schematic

def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise StorageError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise StorageError(f"{where}: {word!r} is not a positive size")
    return value


def devices(text, source="schematic"):
    """[(line number, polarity, Device)] of every nfet and pfet instance."""
    found = []
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        models = [word for word in words[1:] if MODEL.fullmatch(word)]
        if not models:
            continue
        where = f"{source} line {number}"
        if len(models) > 1:
            raise StorageError(f"{where}: more than one device model")
        if number < len(lines) and lines[number].lstrip().startswith("+"):
            raise StorageError(f"{where}: a device continued on the next line is not read")
        parameters = {}
        for word in words[words.index(models[0]) + 1:]:
            name, equals, value = word.partition("=")
            if not equals or name.lower() in parameters:
                raise StorageError(f"{where}: unparsed parameter {word!r}")
            parameters[name.lower()] = value
        for name in ("mult", "nf"):
            if name in parameters and _number(parameters[name], where) != 1:
                raise StorageError(f"{where}: {name}={parameters[name]} is not read")
        fingers = _number(parameters.get("m", "1"), where)
        if fingers < 1 or fingers != int(fingers):
            raise StorageError(f"{where}: m={parameters['m']} is not a count of fingers")
        if "w" not in parameters or "l" not in parameters:
            raise StorageError(f"{where}: the device has no w or no l")
        polarity = MODEL.fullmatch(models[0]).group(1).lower() + "fet"
        # each finger of m counts as a device of its own
        found += [(number, polarity, Device(models[0], _number(parameters["w"], where),
                                            _number(parameters["l"], where)))] * int(fingers)
    if not found:
        raise StorageError(f"{source}: no nfet or pfet found")
    return found


def resize(text, candidate, source="schematic"):
    """The schematic with every nfet and pfet given the candidate's model, width and length."""
    lines = text.split("\n")
    for number, polarity, _ in devices(text, source):
        device = candidate.nfet if polarity == "nfet" else candidate.pfet
        line = lines[number - 1]
        pieces = []
        last = 0
        for match in re.finditer(r"\S+", line):
            word = match.group()
            name = word.partition("=")[0].lower()
            if MODEL.fullmatch(word):
                word = device.model
            elif name == "w" and "=" in word:
                word = f"{word[:2]}{device.width:g}"
            elif name == "l" and "=" in word:
                word = f"{word[:2]}{device.length:g}"
            pieces += [line[last:match.start()], word]
            last = match.end()
        lines[number - 1] = "".join(pieces) + line[last:]
    return "\n".join(lines)


def ports(text, subckt, source="schematic"):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == subckt.lower():
            return [word for word in words[2:] if "=" not in word]
    raise StorageError(f"{source}: no subckt {subckt}")


def gate_overhead(table=None):
    """Source and drain length beside each gate: one contact and its spacing to the gate on each side."""
    table = table or rule_table.load()
    return table["licon.size"] + 2 * table["licon.spacing.gate"]


def area(text, overhead, source="schematic"):
    """Summed W x (L + overhead) over every device, in um2."""
    return sum(device.width * (device.length + overhead) for _, _, device in devices(text, source))


# Bench

def split_bench(text, source="bench"):
    """(title, circuit lines, control lines, closing lines) of a bench with one control block."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or not 0 < starts[0] < ends[0]:
        raise StorageError(f"{source}: needs exactly one .control ... .endc block after its title")
    start, end = starts[0], ends[0]
    return lines[0], lines[1:start], lines[start + 1:end], lines[end + 1:]


def _setup(section, netlist):
    return [f".lib \"{session.model_library()}\" {section}", f".temp {TEMPERATURE:g}",
            f".param vdd={SUPPLY:g}", f".include \"{netlist}\""]


def function_deck(bench, netlist, section, seeds=None):
    """The bench once at a section, or once for each seed with the mismatch redrawn before each."""
    title, circuit, control, closing = split_bench(bench)
    lines = [title, *_setup(section, netlist), *circuit, ".control"]
    for index, seed in enumerate(seeds or [None]):
        # The first parse draws mismatch from an unseeded generator, so every sample reseeds and reparses.
        if seed is not None:
            lines += [f"setseed {seed}", "reset"]
        lines += [f"echo \"storage begin {index}\"", *control, f"echo \"storage end {index}\"", "destroy all"]
    lines += [".endc", *closing, ""]
    return "\n".join(lines)


def leakage_states():
    return [(q, d) for q in (1, 0) for d in (1 - q, q)]


def leakage_deck(netlist, section, names):
    """Every hold state as its own instance, set by nodeset and solved in one operating point."""
    lines = ["* storage devices: hold leakage", *_setup(section, netlist),
             "vgate gate 0 0", "vreset reset_b 0 {vdd}", "vgnd vgnd 0 0", "vlow low 0 0", "vhigh high 0 {vdd}"]
    for index, (q, d) in enumerate(leakage_states()):
        nodes = {"D": "high" if d else "low", "GATE": "gate", "RESET_B": "reset_b", "VGND": "vgnd",
                 "VNB": "vgnd", "VPB": f"vpwr{index}", "VPWR": f"vpwr{index}", "Q": f"q{index}"}
        missing = [name for name in names if name.upper() not in nodes]
        if missing or len(names) != len(nodes):
            raise StorageError(f"ports {' '.join(names)} are not those of a DLRTP latch")
        lines += [f"vpwr{index} vpwr{index} 0 {{vdd}}",
                  f"xhold{index} {' '.join(nodes[name.upper()] for name in names)} {SUBCKT}"]
        levels = {f"q{index}": q, **{f"xhold{index}.{node.lower()}": q if same else 1 - q
                                     for node, same in STORAGE_NODES.items()}}
        lines.append(".nodeset " + " ".join(f"v({node})={level * SUPPLY:g}" for node, level in levels.items()))
    # At this gmin the first Newton solve fails, and ngspice's default dynamic gmin stepping drops the nodesets
    # and settles every instance at Q = 1. Its spice3 stepping keeps them.
    lines += [".control", f"option gmin={session.LEAKAGE_GMIN:g} gminsteps={GMIN_STEPS}", "op"]
    for index, _ in enumerate(leakage_states()):
        probes = [f"q{index}"] + [f"xhold{index}.{node.lower()}" for node in STORAGE_NODES]
        lines.append(f"let current{index} = -i(vpwr{index})")
        for number, probe in enumerate(probes):
            lines.append(f"let level{index}_{number} = v({probe})")
        values = " ".join(f"$&level{index}_{number}" for number in range(len(probes)))
        lines.append(f"echo \"leakage {index} $&current{index} {values}\"")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# Parsing

def _check_log(text, where):
    if ERRORS.search(text):
        line = ERRORS.search(text).group(0).strip()
        raise StorageError(f"{where}: ngspice reported {line!r}")


def parse_function(text, count, where):
    """[{figure: value}] of each of count runs, each with the bench's failures and margin_mv."""
    _check_log(text, where)
    runs = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:2] == ["storage", "begin"]:
            if current is not None or len(words) != 3 or not words[2].isdigit() or int(words[2]) in runs:
                raise StorageError(f"{where}: unexpected run start at line {number}: {line!r}")
            current = int(words[2])
            runs[current] = {}
            continue
        if words[:2] == ["storage", "end"]:
            if current is None or words[2:] != [str(current)]:
                raise StorageError(f"{where}: unexpected run end at line {number}: {line!r}")
            current = None
            continue
        if current is None or len(words) != 3 or words[1] != "=":
            continue
        name = words[0]
        if name in runs[current]:
            raise StorageError(f"{where}: run {current} prints {name} twice")
        try:
            value = float(words[2])
        except ValueError:
            raise StorageError(f"{where}: run {current}: {name} is not a number: {words[2]!r}") from None
        if not math.isfinite(value):
            raise StorageError(f"{where}: run {current}: {name} is {words[2]}")
        runs[current][name] = value
    if current is not None:
        raise StorageError(f"{where}: run {current} does not end")
    if sorted(runs) != list(range(count)):
        raise StorageError(f"{where}: runs {sorted(runs)} where 0 to {count - 1} are expected")
    for index, figures in runs.items():
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise StorageError(f"{where}: run {index} does not print {' '.join(missing)}")
        failures = figures["failures"]
        if failures < 0 or failures != int(failures):
            raise StorageError(f"{where}: run {index}: failures = {failures:g} is not a count")
    return [runs[index] for index in range(count)]


def check_samples_differ(samples, where):
    """Mismatch that was never redrawn shows as two samples with the same figures."""
    seen = {}
    for index, figures in enumerate(samples):
        key = tuple(sorted(figures.items()))
        if key in seen:
            raise StorageError(f"{where}: samples {seen[key]} and {index} print the same figures, "
                               "so the mismatch was not redrawn")
        seen[key] = index


def parse_leakage(text, where):
    """Mean supply current in hold (A), after checking that each state holds its levels."""
    _check_log(text, where)
    states = leakage_states()
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "leakage":
            continue
        if len(words) != 3 + 1 + len(STORAGE_NODES) or not words[1].isdigit():
            raise StorageError(f"{where}: unparsed leakage line {line!r}")
        try:
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise StorageError(f"{where}: unparsed leakage line {line!r}") from None
        if not all(math.isfinite(value) for value in values) or int(words[1]) in found:
            raise StorageError(f"{where}: unparsed leakage line {line!r}")
        found[int(words[1])] = values
    if sorted(found) != list(range(len(states))):
        raise StorageError(f"{where}: leakage of states {sorted(found)} where 0 to {len(states) - 1} are expected")
    currents = []
    for index, (q, d) in enumerate(states):
        current, *levels = found[index]
        expected = [q] + [q if same else 1 - q for same in STORAGE_NODES.values()]
        for name, seen, level in zip(["Q", *STORAGE_NODES], levels, expected):
            if abs(seen - level * SUPPLY) > LEVEL_SHARE * SUPPLY:
                raise StorageError(f"{where}: hold with Q = {q}, D = {d} has {name} at {seen:.3g} V")
        if not current > 0:
            raise StorageError(f"{where}: hold with Q = {q}, D = {d} draws {current:.3g} A")
        currents.append(current)
    return sum(currents) / len(currents)


# Results and the pick

@dataclass
class Result:
    candidate: Candidate
    area: float
    leakage: float | None = None
    nominal: dict = field(default_factory=dict)
    mismatch: dict = field(default_factory=dict)

    def failing(self, sections=SECTIONS, mismatch_sections=MISMATCH_SECTIONS, samples=SAMPLES):
        """What keeps the candidate from passing, or an empty list."""
        problems = [f"no run at {section}" for section in sections if section not in self.nominal]
        problems += [f"{len(self.mismatch.get(section, []))} of {samples} samples at {section}"
                     for section in mismatch_sections if len(self.mismatch.get(section, [])) != samples]
        for section, figures in self.nominal.items():
            if not passes(figures):
                problems.append(f"fails at {section}")
        for section, runs in self.mismatch.items():
            failed = sum(not passes(figures) for figures in runs)
            if failed:
                problems.append(f"fails {failed} samples at {section}")
        if self.leakage is None:
            problems.append("no leakage")
        return problems


def passes(figures):
    return figures["failures"] == 0 and figures["margin_mv"] >= 0


def pick(results, **plan):
    """The least area among the candidates that pass everywhere, then the least leakage; or None."""
    passing = [result for result in results if not result.failing(**plan)]
    if not passing:
        return None
    return min(passing, key=lambda result: (round(result.area, 6), result.leakage))


# Running

@dataclass(frozen=True)
class Job:
    candidate: Candidate
    kind: str
    section: str
    seeds: tuple = ()

    @property
    def cost(self):
        return len(self.seeds) or 1


def _session(folder, text, where):
    try:
        return session.batch(folder, text)
    except session.SessionError as error:
        raise StorageError(f"{where}: {error}") from None


def run_job(job, bench, netlist, names, folder):
    where = f"{job.candidate.label} {job.kind} at {job.section}"
    if job.kind == "leakage":
        return parse_leakage(_session(folder, leakage_deck(netlist, job.section, names), where), where)
    if job.kind == "mismatch":
        text = function_deck(bench, netlist, f"{job.section}_mm", job.seeds)
        samples = parse_function(_session(folder, text, where), len(job.seeds), where)
        check_samples_differ(samples, where)
        return samples
    return parse_function(_session(folder, function_deck(bench, netlist, job.section), where), 1, where)[0]


def plan_jobs(candidates, sections, mismatch_sections, samples, leakage=True):
    seeds = tuple(range(FIRST_SEED, FIRST_SEED + samples))
    jobs = []
    for candidate in candidates:
        if samples:
            jobs += [Job(candidate, "mismatch", section, seeds) for section in mismatch_sections]
        jobs += [Job(candidate, "nominal", section) for section in sections]
        if leakage:
            jobs.append(Job(candidate, "leakage", LEAKAGE_SECTION))
    return sorted(jobs, key=lambda job: -job.cost)


def run_bench(candidates, folder, schematic=SCHEMATIC, bench=BENCH, sections=SECTIONS,
              mismatch_sections=MISMATCH_SECTIONS, samples=SAMPLES, workers=WORKERS, leakage=True):
    """[Result] of every candidate; StorageError if any session fails or does not parse."""
    text = schematic.read_text()
    bench_text = bench.read_text()
    split_bench(bench_text, str(bench))
    names = ports(text, SUBCKT, str(schematic))
    overhead = gate_overhead()
    results, netlists = {}, {}
    for candidate in candidates:
        resized = resize(text, candidate, str(schematic))
        netlist = folder / candidate.folder / f"{SUBCKT}.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(resized)
        netlists[candidate] = netlist.resolve()
        results[candidate] = Result(candidate, area(resized, overhead, str(netlist)))

    jobs = plan_jobs(candidates, sections, mismatch_sections, samples, leakage)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        running = {job: pool.submit(run_job, job, bench_text, netlists[job.candidate], names,
                                    folder / job.candidate.folder / f"{job.kind}_{job.section}")
                   for job in jobs}
        for job, future in running.items():
            result = results[job.candidate]
            found = future.result()
            if job.kind == "leakage":
                result.leakage = found
            elif job.kind == "mismatch":
                result.mismatch[job.section] = found
            else:
                result.nominal[job.section] = found
    return [results[candidate] for candidate in candidates]


# Report

def _least(runs):
    return min(figures["margin_mv"] for figures in runs)


def table(results, sections=SECTIONS, mismatch_sections=MISMATCH_SECTIONS, **plan):
    heading = ["candidate", *(f"{section} mV" for section in sections),
               *(f"{section} mm mV" for section in mismatch_sections), "leakage pA", "area um2", "verdict"]
    rows = [heading]
    for result in results:
        margins = [f"{result.nominal[section]['margin_mv']:.1f}" if section in result.nominal else "-"
                   for section in sections]
        margins += [f"{_least(result.mismatch[section]):.1f}" if result.mismatch.get(section) else "-"
                    for section in mismatch_sections]
        leakage = "-" if result.leakage is None else f"{result.leakage * 1e12:.1f}"
        problems = result.failing(sections=sections, mismatch_sections=mismatch_sections, **plan)
        rows.append([result.candidate.label, *margins, leakage, f"{result.area:.2f}",
                     "; ".join(problems) or "passes"])
    widths = [max(len(row[column]) for row in rows) for column in range(len(heading))]
    return "\n".join("  ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip() for row in rows)


def write_csv(path, results):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["candidate", "section", "seed", "failures", "margin_mv", "leakage_a", "area_um2"])
        for result in results:
            for section, figures in result.nominal.items():
                writer.writerow([result.candidate.label, section, "", int(figures["failures"]),
                                 f"{figures['margin_mv']:.6g}", "", ""])
            for section, samples in result.mismatch.items():
                for seed, figures in enumerate(samples, FIRST_SEED):
                    writer.writerow([result.candidate.label, f"{section}_mm", seed, int(figures["failures"]),
                                     f"{figures['margin_mv']:.6g}", "", ""])
            leakage = "" if result.leakage is None else f"{result.leakage:.6g}"
            writer.writerow([result.candidate.label, LEAKAGE_SECTION, "", "", "", leakage, f"{result.area:.6g}"])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m unflipped_rows.characterise.storage_devices",
                                     description="Choose a storage cell's devices by write, hold and reset.")
    parser.add_argument("--schematic", type=pathlib.Path, default=SCHEMATIC)
    parser.add_argument("--bench", type=pathlib.Path, default=BENCH)
    parser.add_argument("--out", type=pathlib.Path, default=BUILD)
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples at tt and fs")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice sessions at once")
    options = parser.parse_args(arguments)
    if options.samples < 0 or options.workers < 1:
        parser.error("--samples must be at least 0 and --workers at least 1")

    began = time.perf_counter()
    try:
        results = run_bench(CANDIDATES, options.out.resolve(), options.schematic, options.bench,
                            samples=options.samples, workers=options.workers)
    except (StorageError, session.SessionError, rule_table.RuleError, OSError) as error:
        print(f"storage devices: {error}", file=sys.stderr)
        return 2
    minutes = (time.perf_counter() - began) / 60
    write_csv(options.out / "results.csv", results)

    plan = {"samples": options.samples}
    print(f"storage devices of {SUBCKT} at {SUPPLY:g} V, {TEMPERATURE:g} C: {len(results)} candidates, "
          f"{options.samples} mismatch samples at {' and '.join(MISMATCH_SECTIONS)}, "
          f"{options.workers} sessions at once, {minutes:.1f} minutes")
    print("least margin per section (mV); mean hold leakage at tt from VPWR (pA); "
          f"area as sum of W x (L + {gate_overhead():g} um) (um2)")
    print(table(results, **plan))
    chosen = pick(results, **plan)
    if chosen is None:
        print("no candidate passes")
        return 1
    print(f"chosen: {chosen.candidate.label}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
