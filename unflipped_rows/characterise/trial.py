"""Device trial: which transistors make an inverter that works at 0.5 V in every corner."""

import argparse
import csv
import math
import os
import pathlib
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy

from unflipped_rows.characterise import session
from unflipped_rows.views import lef

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "trial"

SUPPLY = 0.5
TEMPERATURE = 25.0
CORNERS = ("tt", "ss", "ff", "sf", "fs")
SELECTION_CORNER = "ss"
CHUNK = 60

MINIMUM_GAIN = 1.0
MINIMUM_LOW_NOISE_MARGIN = 0.050
MINIMUM_HIGH_NOISE_MARGIN = 0.050
MINIMUM_ON_OFF_RATIO = 10.0

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"

NFET_LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5)
PFET_OPTIONS = ((PFET, 0.15), (PFET, 0.25), (PFET, 0.35),
                (PFET_LVT, 0.35), (PFET_LVT, 0.5), (PFET_LVT, 0.65), (PFET_LVT, 0.8), (PFET_LVT, 1.0))
BASE_WIDTH = 0.42
WIDTH_RATIOS = (1, 1.5, 2, 3, 4)
MAXIMUM_WIDTH = 1.68

SWEEP_STEP = 0.001
SWEEP_POINTS = round(SUPPLY / SWEEP_STEP) + 1
FANOUT = 4

# The slowest skewed candidates at sf and fs take microseconds per edge, so
# each edge gets a long window and the step is bounded by count alone. At a
# 2 ns step the tt delays agree with a 0.1 ns run within 1%; at 10 ns they
# read about 6% long.
TRANSIENT_LEAD = 1e-9
TRANSIENT_HALF_PERIOD = 20e-6
TRANSIENT_STEPS = 20000
SOURCE_EDGE = 100e-12

ROLES = ("VGND", "VNB", "VPB", "VPWR", "A", "Y")
SPICE_INIT = session.SPICE_INIT
NO_EDGE = "no edge"
DEVICE_CURRENTS = ("ion_n", "ioff_n", "ion_p", "ioff_p")
CURRENTS = DEVICE_CURRENTS + ("idd_low", "idd_high")


class TrialError(RuntimeError):
    pass


@dataclass(frozen=True)
class Candidate:
    nfet_length: float
    nfet_width: float
    pfet_model: str
    pfet_length: float
    pfet_width: float

    @property
    def label(self):
        flavour = "pfet_lvt" if self.pfet_model == PFET_LVT else "pfet"
        return (f"nfet_lvt {self.nfet_width:.2f}/{self.nfet_length:.2f} "
                f"{flavour} {self.pfet_width:.2f}/{self.pfet_length:.2f}")

    def cell(self, subckt):
        definition = (
            f".subckt {subckt} {' '.join(ROLES)}\n"
            f"Xn Y A VGND VNB {NFET} w={self.nfet_width} l={self.nfet_length}\n"
            f"Xp Y A VPWR VPB {self.pfet_model} w={self.pfet_width} l={self.pfet_length}\n"
            f".ends {subckt}\n"
        )
        return Cell(self.label, subckt, ROLES, definition=definition, candidate=self)


@dataclass(frozen=True)
class Cell:
    label: str
    subckt: str
    ports: tuple
    definition: str = ""
    include: pathlib.Path | None = None
    candidate: Candidate | None = None


def _width_pairs():
    pairs = [(BASE_WIDTH, round(BASE_WIDTH * ratio, 3)) for ratio in WIDTH_RATIOS]
    pairs += [(round(BASE_WIDTH * ratio, 3), BASE_WIDTH) for ratio in WIDTH_RATIOS if ratio != 1]
    return tuple(pair for pair in pairs if max(pair) <= MAXIMUM_WIDTH)


WIDTH_PAIRS = _width_pairs()
CANDIDATES = tuple(
    Candidate(nfet_length, nfet_width, pfet_model, pfet_length, pfet_width)
    for nfet_length in NFET_LENGTHS
    for pfet_model, pfet_length in PFET_OPTIONS
    for nfet_width, pfet_width in WIDTH_PAIRS
)


@dataclass
class Figures:
    gain: float
    vil: float | None
    vih: float | None
    vol: float | None
    voh: float | None
    ion_n: float
    ioff_n: float
    ion_p: float
    ioff_p: float
    idd_low: float
    idd_high: float
    rise_delay: float
    fall_delay: float

    @property
    def nml(self):
        return None if self.vil is None else self.vil - self.vol

    @property
    def nmh(self):
        return None if self.vih is None else self.voh - self.vih

    @property
    def n_ratio(self):
        return self.ion_n / self.ioff_p

    @property
    def p_ratio(self):
        return self.ion_p / self.ioff_n

    @property
    def delay(self):
        return (self.rise_delay + self.fall_delay) / 2

    def failures(self):
        failed = []
        if not self.gain > MINIMUM_GAIN:
            failed.append(f"gain {self.gain:.2f}")
        if self.nml is None or self.nml < MINIMUM_LOW_NOISE_MARGIN:
            failed.append("NML " + _text(self.nml, "{:.3f}"))
        if self.nmh is None or self.nmh < MINIMUM_HIGH_NOISE_MARGIN:
            failed.append("NMH " + _text(self.nmh, "{:.3f}"))
        if not self.n_ratio >= MINIMUM_ON_OFF_RATIO:
            failed.append(f"Ion_n/Ioff_p {self.n_ratio:.3g}")
        if not self.p_ratio >= MINIMUM_ON_OFF_RATIO:
            failed.append(f"Ion_p/Ioff_n {self.p_ratio:.3g}")
        return failed


def _text(value, form):
    if value is None:
        return "none"
    if math.isinf(value):
        return NO_EDGE
    return form.format(value)


# Figures from measurements

def transfer_figures(vin, vout):
    vin = numpy.asarray(vin, dtype=float)
    vout = numpy.asarray(vout, dtype=float)
    middle = (vin[1:] + vin[:-1]) / 2
    slope = numpy.diff(vout) / numpy.diff(vin)
    gain = float(numpy.max(numpy.abs(slope)))
    steep = numpy.flatnonzero(slope <= -1)
    if steep.size == 0:
        return dict(gain=gain, vil=None, vih=None, vol=None, voh=None)

    first, last = steep[0], steep[-1]
    vil = middle[0] if first == 0 else _unity_point(middle, slope, first - 1, first)
    vih = middle[-1] if last == slope.size - 1 else _unity_point(middle, slope, last, last + 1)
    voh = float(numpy.interp(vil, vin, vout))
    vol = float(numpy.interp(vih, vin, vout))
    return dict(gain=gain, vil=float(vil), vih=float(vih), vol=vol, voh=voh)


def _unity_point(middle, slope, before, after):
    share = (-1 - slope[before]) / (slope[after] - slope[before])
    return middle[before] + share * (middle[after] - middle[before])


def edge_delay(input_start, input_end, output_start, output_end, input_cross, output_cross,
               rising, where):
    half = SUPPLY / 2
    if rising:
        completed = input_start > half > input_end and output_start < half < output_end
    else:
        completed = input_start < half < input_end and output_start > half > output_end
    if not completed:
        return math.inf
    if input_cross is None or output_cross is None:
        edge = "rising" if rising else "falling"
        raise TrialError(f"{where}: the output completes its {edge} edge but a crossing time is missing")

    # A strongly skewed inverter crosses half supply before its input does, so this may be negative.
    return output_cross - input_cross


def corner_figures(vin, vout, values, where):
    transfer = transfer_figures(vin, vout)
    for name in DEVICE_CURRENTS:
        if not values[name] > 0:
            raise TrialError(f"{where}: {name} is {values[name]:g}, not a positive current")
    rise = edge_delay(values["a_start"], values["a_middle"], values["y_start"], values["y_middle"],
                      values["a_fall"], values["y_rise"], True, where)
    fall = edge_delay(values["a_middle"], values["a_end"], values["y_middle"], values["y_end"],
                      values["a_rise"], values["y_fall"], False, where)
    currents = {name: values[name] for name in CURRENTS}
    return Figures(**transfer, **currents, rise_delay=rise, fall_delay=fall)


# Deck

LOW_CURRENTS = (("ion_p", "-i(vdd_hl_{tag})"), ("ioff_n", "i(vss_hh_{tag})"),
                ("idd_low", "-i(vdc_{tag})"))
HIGH_CURRENTS = (("ion_n", "i(vss_hh_{tag})"), ("ioff_p", "-i(vdd_hl_{tag})"),
                 ("idd_high", "-i(vdc_{tag})"))

# Levels are read at the lead, middle and stop instants; crossings are timed from one of them.
LEVELS = (("a_start", "a", 0), ("y_start", "y", 0), ("a_middle", "a", 1), ("y_middle", "y", 1),
          ("a_end", "a", 2), ("y_end", "y", 2))
CROSSINGS = (("a_fall", "a", "fall", 0), ("y_rise", "y", "rise", 0),
             ("a_rise", "a", "rise", 1), ("y_fall", "y", "fall", 1))
CROSSING_NAMES = tuple(name for name, *_ in CROSSINGS)
TRANSIENT_QUANTITIES = tuple(name for name, *_ in LEVELS) + CROSSING_NAMES
SECTIONS = {
    "low": tuple(name for name, _ in LOW_CURRENTS),
    "high": tuple(name for name, _ in HIGH_CURRENTS),
    "transient": TRANSIENT_QUANTITIES,
}


def model_library():
    try:
        return session.model_library()
    except session.SessionError as error:
        raise TrialError(str(error)) from None


def _instance(name, cell, nodes):
    return f"X{name} {' '.join(nodes[port] for port in cell.ports)} {cell.subckt}"


def _nodes(ground, supply, a, y):
    return dict(VGND=ground, VNB="0", VPB="vpb", VPWR=supply, A=a, Y=y)


def _bench(tag, cell):
    lines = [f"* {tag}: {cell.label}"]

    lines.append(f"Vdc_{tag} dc_vdd_{tag} 0 {SUPPLY}")
    lines.append(_instance(f"dc_{tag}", cell, _nodes("0", f"dc_vdd_{tag}", "in", f"dc_y_{tag}")))

    for hold, level in (("hh", SUPPLY), ("hl", 0)):
        lines.append(f"Vdd_{hold}_{tag} {hold}_vdd_{tag} 0 {SUPPLY}")
        lines.append(f"Vss_{hold}_{tag} {hold}_vss_{tag} 0 0")
        lines.append(f"Vy_{hold}_{tag} {hold}_y_{tag} 0 {level}")
        nodes = _nodes(f"{hold}_vss_{tag}", f"{hold}_vdd_{tag}", "in", f"{hold}_y_{tag}")
        lines.append(_instance(f"{hold}_{tag}", cell, nodes))

    supply = f"fo_vdd_{tag}"
    lines.append(f"Vfo_{tag} {supply} 0 {SUPPLY}")
    lines.append(_instance(f"shape_{tag}", cell, _nodes("0", supply, "pulse", f"fo_a_{tag}")))
    lines.append(_instance(f"dut_{tag}", cell, _nodes("0", supply, f"fo_a_{tag}", f"fo_y_{tag}")))
    for index in range(1, FANOUT):
        nodes = _nodes("0", supply, f"fo_a_{tag}", f"fo_side{index}_{tag}")
        lines.append(_instance(f"side{index}_{tag}", cell, nodes))
    for index in range(1, FANOUT + 1):
        nodes = _nodes("0", supply, f"fo_y_{tag}", f"fo_load{index}_{tag}")
        lines.append(_instance(f"load{index}_{tag}", cell, nodes))
    return lines


def _operating_point(tags, level, section, currents):
    lines = [f"alter vin dc={level}", "op", f"echo \"trial begin {section}\""]
    for tag in tags:
        for quantity, expression in currents:
            lines.append(f"let {quantity}_{tag} = {expression.format(tag=tag)}")
            lines.append(f"echo \"trial {tag} {quantity} $&{quantity}_{tag}\"")
    lines.append("echo \"trial end\"")
    return lines


def transient_times():
    middle = TRANSIENT_LEAD + TRANSIENT_HALF_PERIOD
    stop = TRANSIENT_LEAD + 2 * TRANSIENT_HALF_PERIOD
    return TRANSIENT_LEAD, middle, stop


def _transient(tags):
    instants = transient_times()
    step = instants[-1] / TRANSIENT_STEPS
    lines = [f"tran {step:.6g} {instants[-1]:.6g} 0 {step:.6g}"]
    for tag in tags:
        for name, node, instant in LEVELS:
            lines.append(f"meas tran {name}_{tag} find v(fo_{node}_{tag}) at={instants[instant]:.6g}")
        for name, node, edge, instant in CROSSINGS:
            since = f"{instants[instant]:.6g}"
            lines.append(f"meas tran {name}_{tag} trig at={since} "
                         f"targ v(fo_{node}_{tag}) val={SUPPLY / 2} {edge}=1 td={since}")

    lines.append("echo \"trial begin transient\"")
    for tag in tags:
        for name in TRANSIENT_QUANTITIES:
            lines.append(f"echo \"trial {tag} {name} $&{name}_{tag}\"")
    lines.append("echo \"trial end\"")
    return lines


def _tags(cells):
    return [f"d{index:03d}" for index in range(len(cells))]


def deck(corner, cells, library):
    tags = _tags(cells)
    start, middle, _ = transient_times()
    lines = [f"* device trial, corner {corner}", f".lib {library} {corner}", f".temp {TEMPERATURE}",
             ".options klu"]
    for cell in _distinct(cells):
        if cell.include is not None:
            lines.append(f".include {cell.include}")
        else:
            lines.append(cell.definition.rstrip("\n"))

    lines += ["Vin in 0 0", f"Vpb vpb 0 {SUPPLY}",
              f"Vpulse pulse 0 pulse(0 {SUPPLY} {start:.6g} {SOURCE_EDGE:.6g} {SOURCE_EDGE:.6g} "
              f"{middle - start - SOURCE_EDGE:.6g} {2 * TRANSIENT_HALF_PERIOD:.6g})"]
    for tag, cell in zip(tags, cells):
        lines += _bench(tag, cell)

    # In hsa mode ngspice solves a full operating point at every sweep point, so
    # the sweep costs about fifteen Newton iterations a point over the whole deck.
    # Saving only what is measured keeps a deck of hundreds of candidates inside ngspice's data limit.
    kept = [f"v(dc_y_{tag}) i(vdc_{tag}) i(vss_hh_{tag}) i(vdd_hl_{tag}) v(fo_a_{tag}) v(fo_y_{tag})" for tag in tags]
    lines += [".control", "save " + " ".join(kept), f"dc vin 0 {SUPPLY} {SWEEP_STEP}", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"wrdata transfer/{tag}.txt v(dc_y_{tag})" for tag in tags]
    lines += _operating_point(tags, 0, "low", LOW_CURRENTS)
    lines += _operating_point(tags, SUPPLY, "high", HIGH_CURRENTS)
    lines += _transient(tags)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _distinct(cells):
    seen = {}
    for cell in cells:
        seen.setdefault((cell.subckt, cell.include), cell)
    return list(seen.values())


# Parsing ngspice output

def parse_log(text, labels, corner):
    values = {tag: {} for tag in labels}
    seen_sections = set()
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:2] == ["trial", "begin"] and len(words) == 3 and section is None:
            section = words[2]
            if section not in SECTIONS or section in seen_sections:
                raise TrialError(f"corner {corner}: unexpected section {section!r} at line {number}")
            seen_sections.add(section)
            continue
        if words == ["trial", "end"] and section is not None:
            section = None
            continue
        if section is None:
            continue
        _parse_line(words, line, number, section, labels, corner, values)

    if section is not None:
        raise TrialError(f"corner {corner}: section {section!r} is not closed")
    for tag, label in labels.items():
        for name in SECTIONS:
            for quantity in SECTIONS[name]:
                if quantity not in values[tag]:
                    raise TrialError(f"{label} at {corner}: measurement {quantity} is missing")
    return values


def _parse_line(words, line, number, section, labels, corner, values):
    if len(words) not in (3, 4) or words[0] != "trial" or words[1] not in labels:
        raise TrialError(f"corner {corner}: unparsed line {number} in section {section}: {line!r}")
    tag, quantity = words[1], words[2]
    where = f"{labels[tag]} at {corner}"
    if quantity not in SECTIONS[section] or quantity in values[tag]:
        raise TrialError(f"{where}: unexpected measurement {quantity!r} at line {number}")
    if len(words) == 3:
        if quantity not in CROSSING_NAMES:
            raise TrialError(f"{where}: measurement {quantity} has no value (line {number})")
        values[tag][quantity] = None
        return
    try:
        value = float(words[3])
    except ValueError:
        raise TrialError(f"{where}: measurement {quantity} is not a number: {words[3]!r}") from None
    if not math.isfinite(value):
        raise TrialError(f"{where}: measurement {quantity} is {words[3]}")
    values[tag][quantity] = value


def parse_transfer(text, tag, label, corner):
    where = f"{label} at {corner}"
    rows = text.splitlines()
    if not rows or rows[0].split() != ["v-sweep", f"v(dc_y_{tag})"]:
        raise TrialError(f"{where}: transfer curve header is {rows[:1]!r}")
    if len(rows) - 1 != SWEEP_POINTS:
        raise TrialError(f"{where}: transfer curve has {len(rows) - 1} points, not {SWEEP_POINTS}")
    try:
        data = numpy.array([[float(word) for word in row.split()] for row in rows[1:]])
    except ValueError:
        raise TrialError(f"{where}: transfer curve has an unparsed row") from None
    if data.shape != (SWEEP_POINTS, 2) or not numpy.all(numpy.isfinite(data)):
        raise TrialError(f"{where}: transfer curve is malformed or not finite")
    expected = numpy.arange(SWEEP_POINTS) * SWEEP_STEP
    if not numpy.allclose(data[:, 0], expected, atol=SWEEP_STEP / 100):
        raise TrialError(f"{where}: transfer curve sweep points are not 0..{SUPPLY} by {SWEEP_STEP}")
    return data[:, 0], data[:, 1]


# Running

def run_corner(corner, cells, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "transfer").mkdir(exist_ok=True)
    for old in (folder / "transfer").glob("*.txt"):
        old.unlink()
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "deck.spice").write_text(deck(corner, cells, model_library()))

    began = time.perf_counter()
    with open(folder / "ngspice.log", "w") as log, open(folder / "ngspice.err", "w") as errors:
        status = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, stdout=log,
                                stderr=errors, stdin=subprocess.DEVNULL).returncode
    seconds = time.perf_counter() - began
    if status != 0:
        names = cells[0].label if len(cells) == 1 else f"{len(cells)} candidates"
        raise TrialError(f"corner {corner} ({names}): ngspice exited with {status}, see {folder}")

    labels = dict(zip(_tags(cells), (cell.label for cell in cells)))
    values = parse_log((folder / "ngspice.log").read_text(), labels, corner)
    figures = {}
    for tag, cell in zip(labels, cells):
        path = folder / "transfer" / f"{tag}.txt"
        if not path.is_file():
            raise TrialError(f"{cell.label} at {corner}: no transfer curve at {path}")
        vin, vout = parse_transfer(path.read_text(), tag, cell.label, corner)
        figures[cell.label] = corner_figures(vin, vout, values[tag], f"{cell.label} at {corner}")
    return figures, seconds


def cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def run_trial(cells, folder, corners=CORNERS, workers=None):
    """Every cell at every corner, in sessions of at most CHUNK cells, one model load each."""
    chunks = [cells[start:start + CHUNK] for start in range(0, len(cells), CHUNK)]
    jobs = [(corner, number, chunk) for corner in corners for number, chunk in enumerate(chunks)]
    workers = max(1, min(workers or cores(), len(jobs)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = {(corner, number): pool.submit(run_corner, corner, chunk,
                                              folder / corner if len(chunks) == 1 else folder / corner / f"part{number}")
                for corner, number, chunk in jobs}
        done = {key: job.result() for key, job in done.items()}
    results = {cell.label: {} for cell in cells}
    seconds = {corner: 0.0 for corner in corners}
    for (corner, _), (figures, spent) in done.items():
        for label, found in figures.items():
            results[label][corner] = found
        seconds[corner] += spent
    return results, seconds


# Rule and selection

def passes(by_corner):
    return all(not figures.failures() for figures in by_corner.values())


def ranking(results):
    passing = [label for label, by_corner in results.items() if passes(by_corner)]
    return sorted(passing, key=lambda label: (results[label][SELECTION_CORNER].delay, label))


# Reports

CSV_FIELDS = ("candidate", "nfet_model", "nfet_width", "nfet_length", "pfet_model", "pfet_width",
              "pfet_length", "corner", "gain", "vil", "vih", "vol", "voh", "nml", "nmh", "ion_n",
              "ioff_n", "ion_p", "ioff_p", "ion_n_over_ioff_p", "ion_p_over_ioff_n", "idd_input_low",
              "idd_input_high", "tplh", "tphl", "fo4_delay", "corner_failures", "passes")


def write_csv(path, cells, results):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(CSV_FIELDS)
        for cell in cells:
            by_corner = results[cell.label]
            candidate = cell.candidate
            devices = ["", "", "", "", "", ""] if candidate is None else [
                NFET, candidate.nfet_width, candidate.nfet_length,
                candidate.pfet_model, candidate.pfet_width, candidate.pfet_length]
            for corner, figures in by_corner.items():
                numbers = (figures.gain, figures.vil, figures.vih, figures.vol, figures.voh,
                           figures.nml, figures.nmh, figures.ion_n, figures.ioff_n, figures.ion_p,
                           figures.ioff_p, figures.n_ratio, figures.p_ratio, figures.idd_low,
                           figures.idd_high, figures.rise_delay, figures.fall_delay, figures.delay)
                writer.writerow([cell.label, *devices, corner,
                                 *(_csv_number(number) for number in numbers),
                                 "; ".join(figures.failures()), passes(by_corner)])


def _csv_number(value):
    if value is None:
        return "none"
    if math.isinf(value):
        return NO_EDGE
    return f"{value:.6g}"


FIGURE_COLUMNS = (
    ("gain", lambda figures: _text(figures.gain, "{:.2f}")),
    ("VIL", lambda figures: _text(figures.vil, "{:.3f}")),
    ("VIH", lambda figures: _text(figures.vih, "{:.3f}")),
    ("VOL", lambda figures: _text(figures.vol, "{:.3f}")),
    ("VOH", lambda figures: _text(figures.voh, "{:.3f}")),
    ("NML", lambda figures: _text(figures.nml, "{:.3f}")),
    ("NMH", lambda figures: _text(figures.nmh, "{:.3f}")),
    ("Ion_n nA", lambda figures: _text(figures.ion_n * 1e9, "{:.3g}")),
    ("Ion_p nA", lambda figures: _text(figures.ion_p * 1e9, "{:.3g}")),
    ("n on/off", lambda figures: _text(figures.n_ratio, "{:.3g}")),
    ("p on/off", lambda figures: _text(figures.p_ratio, "{:.3g}")),
    ("tpLH ns", lambda figures: _text(figures.rise_delay * 1e9, "{:.3g}")),
    ("tpHL ns", lambda figures: _text(figures.fall_delay * 1e9, "{:.3g}")),
    ("FO4 ns", lambda figures: _text(figures.delay * 1e9, "{:.3g}")),
)


def figure_table(by_corner):
    rows = [["corner", *(name for name, _ in FIGURE_COLUMNS), "fails"]]
    for corner, figures in by_corner.items():
        rows.append([corner, *(show(figures) for _, show in FIGURE_COLUMNS),
                     "; ".join(figures.failures()) or "-"])
    return _columns(rows)


def _columns(rows):
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    return "\n".join("  ".join(word.rjust(width) for word, width in zip(row, widths)).rstrip()
                     for row in rows)


def _runtime(seconds):
    spent = ", ".join(f"{corner} {value:.0f}" for corner, value in seconds.items())
    return f"ngspice seconds per corner: {spent}"


def _edge_notes(results):
    delays = [figures.delay for by_corner in results.values() for figures in by_corner.values()]
    if all(math.isfinite(delay) for delay in delays):
        return []
    window = TRANSIENT_HALF_PERIOD * 1e6
    return [f"{NO_EDGE}: the FO4 output does not finish that edge within the {window:g} us window"]


def runner_up_table(results, labels):
    rows = [["candidate", f"FO4 {SELECTION_CORNER} ns", "FO4 tt ns", "worst NML", "worst NMH",
             "worst on/off"]]
    for label in labels:
        by_corner = results[label]
        rows.append([label, _text(by_corner[SELECTION_CORNER].delay * 1e9, "{:.3g}"),
                     _text(by_corner["tt"].delay * 1e9, "{:.3g}") if "tt" in by_corner else "-",
                     f"{min(figures.nml for figures in by_corner.values()):.3f}",
                     f"{min(figures.nmh for figures in by_corner.values()):.3f}",
                     f"{min(min(figures.n_ratio, figures.p_ratio) for figures in by_corner.values()):.3g}"])
    return _columns(rows)


def report_trial(cells, results, seconds, csv_path, runners_up=3):
    order = ranking(results)
    lines = [f"device trial at {SUPPLY} V, {TEMPERATURE:g} C: {len(cells)} candidates, "
             f"{len(order)} pass at every corner",
             _runtime(seconds),
             f"results: {csv_path}", "candidates read flavour W/L in um", *_edge_notes(results), ""]
    if not order:
        lines.append("no candidate passes the rule")
        return "\n".join(lines), None
    chosen = order[0]
    lines += [f"chosen: {chosen} (least FO4 delay at {SELECTION_CORNER})", figure_table(results[chosen])]
    if len(order) > 1:
        lines += ["", "runners-up", runner_up_table(results, order[1:1 + runners_up])]
    return "\n".join(lines), chosen


# Extracted cell

def subckt_ports(netlist, subckt):
    try:
        return lef.subckt_ports(netlist, subckt)
    except lef.ViewError as error:
        raise TrialError(str(error)) from None


def extracted_cell(netlist, subckt, ports=None):
    found = subckt_ports(netlist, subckt)
    if len(found) != len(ROLES):
        raise TrialError(f"{netlist}: subckt {subckt} has {len(found)} ports, not {len(ROLES)}")
    if ports is None:
        names = tuple(name.upper() for name in found)
        if sorted(names) != sorted(ROLES):
            raise TrialError(f"{netlist}: subckt {subckt} ports {' '.join(found)} are not named "
                             f"{' '.join(ROLES)}; pass --ports")
        ports = names
    return Cell(subckt, subckt, tuple(ports), include=netlist.resolve())


def port_order(text):
    ports = tuple(text.replace(",", " ").upper().split())
    if sorted(ports) != sorted(ROLES):
        raise argparse.ArgumentTypeError(f"ports must name each of {' '.join(ROLES)} once")
    return ports


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m unflipped_rows.characterise.trial",
                                     description="Choose inverter devices for 0.5 V at five corners.")
    parser.add_argument("--netlist", type=pathlib.Path, help="evaluate one extracted inverter instead")
    parser.add_argument("--subckt", help="subckt name of the inverter in --netlist")
    parser.add_argument("--ports", type=port_order, default=None,
                        help="the subckt's port order, e.g. 'VGND VNB VPB VPWR A Y'")
    parser.add_argument("--out", type=pathlib.Path,
                        help="folder for the corner runs and results.csv (default build/trial, "
                             "or build/trial/SUBCKT with --netlist)")
    parser.add_argument("--workers", type=int, default=None, help="parallel sessions (default: the cores)")
    options = parser.parse_args(arguments)
    if (options.netlist is None) != (options.subckt is None):
        parser.error("--netlist and --subckt go together")

    try:
        if options.netlist is not None:
            return _check_extracted(options)
        return _choose(options)
    except TrialError as error:
        print(f"trial: {error}", file=sys.stderr)
        return 2


def _choose(options):
    cells = [candidate.cell(f"trial_{index:03d}") for index, candidate in enumerate(CANDIDATES)]
    folder = options.out or BUILD
    results, seconds = run_trial(cells, folder, workers=options.workers)
    csv_path = folder / "results.csv"
    write_csv(csv_path, cells, results)
    text, chosen = report_trial(cells, results, seconds, csv_path)
    print(text)
    return 0 if chosen else 1


def _check_extracted(options):
    cell = extracted_cell(options.netlist, options.subckt, options.ports)
    folder = options.out or BUILD / options.subckt
    results, seconds = run_trial([cell], folder, workers=options.workers)
    write_csv(folder / "results.csv", [cell], results)
    by_corner = results[cell.label]
    verdict = "passes" if passes(by_corner) else "FAILS"
    print(f"{cell.label} from {options.netlist} at {SUPPLY} V, {TEMPERATURE:g} C: {verdict}")
    print(_runtime(seconds))
    for note in _edge_notes(results):
        print(note)
    print(figure_table(by_corner))
    return 0 if passes(by_corner) else 1


if __name__ == "__main__":
    sys.exit(main())
