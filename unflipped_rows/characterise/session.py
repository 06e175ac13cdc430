"""One ngspice session: a whole cell at one corner, driven through the control language."""

import dataclasses
import math
import os
import pathlib
import re
import subprocess

import numpy

MODEL_LIBRARY = pathlib.PurePosixPath("sky130A/libs.tech/combined/sky130.lib.spice")
SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
STEPS = 400

# At gmin 1e-15 every reverse-biased junction gains about 0.5 fA, which reads the kit inverter's ss leakage 12%
# high. From 1e-18 down the figures no longer move.
LEAKAGE_GMIN = 1e-18
SUPPLY_LEVELS = {"VPWR": 1.0, "VPB": 1.0, "VGND": 0.0, "VNB": 0.0}


class SessionError(RuntimeError):
    pass


@dataclasses.dataclass
class Transient:
    sources: dict
    load: float
    stop: float


@dataclasses.dataclass
class Waves:
    time: numpy.ndarray
    volts: dict
    amperes: dict


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SessionError("PDK_ROOT is not set")
    path = pathlib.Path(root) / MODEL_LIBRARY
    if not path.is_file():
        raise SessionError(f"no model library at {path}")
    return path


def node(pin):
    return pin.lower()


def _pwl(points):
    return " ".join(f"{time:.9g} {volts:.9g}" for time, volts in points)


def header(model, corner, netlist, title="characterise"):
    """The deck's first lines: models, temperature, the cell under test and its supplies."""
    lines = [f"* {title} {model.name} at {corner['name']}",
             f".lib \"{model_library()}\" {corner['process']}",
             f".temp {corner['temp']:g}",
             f".include \"{netlist}\"",
             f"xdut {' '.join(node(port) for port in model.ports)} {model.name}"]
    for port in model.supplies:
        lines.append(f"v{node(port)} {node(port)} 0 {SUPPLY_LEVELS[port] * corner['vdd']:.9g}")
    return lines


def deck(model, corner, netlist, transients, states):
    """The deck, and the probe names of each wrdata column after time."""
    supply = corner["vdd"]
    inputs, outputs = model.inputs, list(model.outputs)
    probes = [f"v({node(pin)})" for pin in inputs + outputs]
    probes += [f"i(v{node(pin)})" for pin in inputs + model.supplies]
    lines = header(model, corner, netlist)
    first = transients[0].sources if transients else {}
    for pin in inputs:
        lines.append(f"v{node(pin)} {node(pin)} 0 pwl({_pwl(first.get(pin, [(0, 0), (1, 0)]))})")
    for pin in outputs:
        lines.append(f"cload_{node(pin)} {node(pin)} 0 1f")
    lines += [f".option {OPTIONS}", ".control", "set wr_singlescale"]
    for index, run in enumerate(transients):
        for pin, points in run.sources.items():
            lines.append(f"alter @v{node(pin)}[pwl] = [ {_pwl(points)} ]")
        for pin in outputs:
            lines.append(f"alter cload_{node(pin)} = {run.load:.9g}")
        longest = run.stop / STEPS
        lines.append(f"tran {longest / 10:.6g} {run.stop:.9g} 0 {longest:.6g}")
        lines.append(f"wrdata run{index}.txt {' '.join(probes)}")
        lines.append("destroy all")
    if states:
        lines.append(f"option gmin={LEAKAGE_GMIN:g}")
    for index, levels in enumerate(states):
        for pin in inputs:
            volts = levels[pin] * supply
            lines.append(f"alter @v{node(pin)}[pwl] = [ 0 {volts:.9g} 1 {volts:.9g} ]")
        lines.append("op")
        sources = {**{port: SUPPLY_LEVELS[port] * supply for port in model.supplies},
                   **{pin: levels[pin] * supply for pin in inputs}}
        power = " ".join(f"- ({volts:.9g}) * i(v{node(port)})" for port, volts in sources.items())
        lines.append(f"let leakage{index} = 0 {power}")
        lines.append(f"echo \"leakage {index} $&leakage{index}\"")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), probes


def parse_leakage(text, count):
    found = {}
    for line in text.splitlines():
        if not line.startswith("leakage "):
            continue
        words = line.split()
        if len(words) != 3 or not words[1].isdigit():
            raise SessionError(f"unparsed leakage line {line!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise SessionError(f"leakage {words[1]} is not a number: {words[2]!r}") from None
        if not math.isfinite(value):
            raise SessionError(f"leakage {words[1]} is {words[2]}")
        found[int(words[1])] = value
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise SessionError(f"leakage of states {missing} is missing")
    return [found[index] for index in range(count)]


def parse_waves(path, probes, stop):
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SessionError(f"{path}: cannot read the waveforms ({error})") from None
    if data.size == 0:
        raise SessionError(f"{path}: holds no waveform samples")
    if data.shape[1] != len(probes) + 1:
        raise SessionError(f"{path}: {data.shape[1]} columns, not {len(probes) + 1}")
    if not numpy.all(numpy.isfinite(data)):
        raise SessionError(f"{path}: a waveform is not finite")
    if data[-1, 0] < stop * 0.9999:
        raise SessionError(f"{path}: the run stopped at {data[-1, 0]:.4g} s, short of {stop:.4g} s")
    volts, amperes = {}, {}
    for column, probe in enumerate(probes, 1):
        kind, name = re.fullmatch(r"([vi])\((\S+)\)", probe).groups()
        if kind == "v":
            volts[name] = data[:, column]
        else:
            amperes[name.removeprefix("v")] = data[:, column]
    return Waves(data[:, 0], volts, amperes)


def batch(folder, text, stale="run*.txt"):
    """ngspice -b on a deck written into folder, after removing stale results; its log, or SessionError."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob(stale):
        old.unlink()
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "deck.spice").write_text(text)
    with open(folder / "ngspice.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    if status != 0:
        raise SessionError(f"ngspice exited with {status}, see {folder / 'ngspice.log'}")
    return (folder / "ngspice.log").read_text(errors="replace")


def run(model, corner, netlist, transients, states, folder):
    """[Waves] of each transient and [watts] of each state, from one ngspice session."""
    folder = pathlib.Path(folder)
    text, probes = deck(model, corner, netlist, transients, states)
    try:
        output = batch(folder, text)
    except SessionError as error:
        raise SessionError(f"{model.name} at {corner['name']}: {error}") from None
    if re.search(r"(?im)^\s*(error|.*timestep too small|.*singular matrix)", output):
        raise SessionError(f"{model.name} at {corner['name']}: ngspice reported an error, see {folder / 'ngspice.log'}")
    waves = [parse_waves(folder / f"run{index}.txt", probes, run.stop) for index, run in enumerate(transients)]
    return waves, parse_leakage(output, len(states))
