"""Icarus testbench that runs two netlists of one block on the same seeded stimulus and compares their outputs."""

import argparse
import dataclasses
import pathlib
import random
import re
import subprocess
import sys

from unflipped_rows.views.verilog import POWER_MACRO

# Supply ports of a block, tied in the testbench.
SUPPLY_LEVELS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
BENCH = "netlist_bench"
CYCLES = 128
SEED = 8
# The cycle is every instance's slowest specify delay, summed, times this margin, so any path settles in it.
MARGIN = 1.25
IDENTIFIER = r"[A-Za-z_][\w$]*"
NUMBER = r"\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class BenchError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Port:
    name: str
    direction: str
    width: int


@dataclasses.dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    pins: dict


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None


def strip_comments(text):
    return re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)


def only_module(text, source):
    """(name, header, body) of the one module in a netlist."""
    found = list(re.finditer(rf"\bmodule\s+({IDENTIFIER})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", strip_comments(text), re.S))
    if len(found) != 1:
        raise BenchError(f"{source}: {len(found)} modules, and a netlist must hold exactly one")
    return found[0][1], found[0][2], found[0][3]


def read_ports(text, source):
    """(module, [Port]) of a netlist written as OpenROAD writes one: names in the header, directions below."""
    module, header, body = only_module(text, source)
    names = [name.strip() for name in header.split(",") if name.strip()]
    directions = {}
    for found in re.finditer(rf"^\s*(input|output|inout)\b\s*(?:\[(\d+):(\d+)\])?\s*([^;]*);", body, re.M):
        width = abs(int(found[2]) - int(found[3])) + 1 if found[2] else 1
        for name in found[4].split(","):
            directions[name.strip()] = (found[1], width)
    ports = []
    for name in names:
        if not re.fullmatch(IDENTIFIER, name):
            raise BenchError(f"{source}: port {name!r} of {module} is not a plain identifier")
        if name not in directions:
            raise BenchError(f"{source}: port {name} of {module} has no direction")
        direction, width = directions[name]
        if direction == "inout" and name not in SUPPLY_LEVELS:
            raise BenchError(f"{source}: inout port {name} of {module} is not a supply ({', '.join(SUPPLY_LEVELS)})")
        ports.append(Port(name, direction, width))
    return module, ports


def instances(text, source):
    """[Instance] of the one module, each with its named connections."""
    _, _, body = only_module(text, source)
    found = []
    for match in re.finditer(rf"^\s*({IDENTIFIER})\s+(\\\S+\s|{IDENTIFIER})\s*\((.*?)\)\s*;", body, re.M | re.S):
        if match[1] in ("input", "output", "inout", "wire", "assign", "supply0", "supply1"):
            continue
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", match[3]))
        found.append(Instance(match[1], match[2].strip(), pins))
    return found


def slowest_delays(views):
    """{cell: largest specify delay in ns} of the timing views, read from their text."""
    delays = {}
    for path in views:
        text = strip_comments(read_text(path))
        for found in re.finditer(rf"\bmodule\s+({IDENTIFIER})(.*?)\bendmodule\b", text, re.S):
            values = []
            for block in re.findall(r"\bspecify\b(.*?)\bendspecify\b", found[2], re.S):
                for delay in re.findall(r"\)\s*=\s*\(([^;]*)\)\s*;", block):
                    values += [float(value) for value in re.findall(NUMBER, delay)]
            delays[found[1]] = max(values, default=0.0)
    return delays


def settle_period(netlist_text, views, source):
    """A cycle in ns longer than any path: every timed instance at the slowest delay of its cell, with a margin."""
    delays = slowest_delays(views)
    cells = [instance.cell for instance in instances(netlist_text, source)]
    unknown = sorted(set(cells) - set(delays))
    if unknown:
        raise BenchError(f"{source}: no timing view of {', '.join(unknown)}")
    total = sum(delays[cell] for cell in cells)
    if total <= 0:
        raise BenchError(f"{source}: no instance has a specify delay in the views, so no period can be derived")
    return float(int(total * MARGIN) + 1)


def stimulus(ports, cycles=CYCLES, seed=SEED, start=None):
    """[{input: value}] for every cycle, from a seeded generator; the first cycle takes the values in start,
    such as a reset that gives the block's latches a known state."""
    generator = random.Random(seed)
    inputs = [port for port in ports if port.direction == "input"]
    vectors = [{port.name: generator.getrandbits(port.width) for port in inputs} for _ in range(cycles)]
    start = start or {}
    unknown = sorted(set(start) - {port.name for port in inputs})
    if unknown:
        raise BenchError(f"the first cycle sets {', '.join(unknown)}, which the block has as no input")
    if vectors:
        vectors[0].update(start)
    return vectors


def bench(module, ports, vectors, period):
    """Verilog testbench: supplies tied, inputs set at each cycle's start, outputs printed at its end."""
    inputs = [port for port in ports if port.direction == "input"]
    outputs = [port for port in ports if port.direction == "output"]
    if module == BENCH:
        raise BenchError(f"the block may not be called {BENCH}")
    if not outputs:
        raise BenchError(f"{module} has no output to compare")

    def declare(kind, port):
        return f"    {kind} {f'[{port.width - 1}:0] ' if port.width > 1 else ''}{port.name};"

    lines = ["`timescale 1ns / 1ps", "", f"module {BENCH};"]
    lines += [declare("reg", port) for port in inputs]
    lines += [declare("wire", port) for port in outputs]
    lines += [f"    supply{SUPPLY_LEVELS[port.name]} {port.name};" for port in ports if port.direction == "inout"]
    connections = ", ".join(f".{port.name}({port.name})" for port in ports)
    lines += ["", f"    {module} block ({connections});", "", "    initial begin"]
    width = sum(port.width for port in inputs)
    printed = " ".join("%b" for _ in outputs)
    names = ", ".join(port.name for port in outputs)
    for cycle, vector in enumerate(vectors):
        if inputs:
            bits = "".join(format(vector[port.name], f"0{port.width}b") for port in inputs)
            lines.append(f"        {{{', '.join(port.name for port in inputs)}}} = {width}'b{bits};")
        lines.append(f"        #{period:g} $display(\"CYCLE {cycle} {printed}\", {names});")
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def simulate(netlist, views, bench_text, folder, powered):
    """Compile and run one netlist in Icarus; [[output values]] for every cycle."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (netlist, *views):
        if not pathlib.Path(path).is_file():
            raise BenchError(f"{path}: no such file")
    (folder / "bench.v").write_text(bench_text)
    command = ["iverilog", "-g2012", "-gspecify", *([f"-D{POWER_MACRO}"] if powered else []), "-s", BENCH,
               "-o", str(folder / "bench.vvp"), str(folder / "bench.v"), str(netlist), *map(str, views)]
    (folder / "iverilog.cmd").write_text(" ".join(command) + "\n")
    for step in (command, ["vvp", "-n", str(folder / "bench.vvp")]):
        try:
            run = subprocess.run(step, capture_output=True, text=True, timeout=600)
        except FileNotFoundError:
            raise BenchError(f"{step[0]} is not on the path") from None
        except subprocess.TimeoutExpired:
            raise BenchError(f"{step[0]} on {netlist} ran over 600 s") from None
        (folder / f"{step[0]}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            lines = (run.stdout + run.stderr).strip().splitlines()
            raise BenchError(f"{step[0]} failed on {netlist}: " + "\n".join(lines[:20] + lines[20:][-1:]))
    return [line.split()[2:] for line in run.stdout.splitlines() if line.startswith("CYCLE ")]


def compare(first, second, outputs, names=("first", "second")):
    """Mismatches, and outputs that are not 0 or 1, cycle by cycle."""
    faults = []
    if len(first) != len(second):
        faults.append(f"{names[0]} printed {len(first)} cycles and {names[1]} {len(second)}")
    for cycle, (one, other) in enumerate(zip(first, second)):
        for port, value, against in zip(outputs, one, other):
            if not re.fullmatch(r"[01]+", value) or not re.fullmatch(r"[01]+", against):
                faults.append(f"cycle {cycle}: {port.name} has not settled ({value} in {names[0]}, {against} in {names[1]})")
            elif value != against:
                faults.append(f"cycle {cycle}: {port.name} is {value} in {names[0]} and {against} in {names[1]}")
    return faults


def compare_netlists(powered, unpowered, views, folder, cycles=CYCLES, seed=SEED, start=None):
    """(faults, powered trace) of the powered netlist, with the supplies tied, against the unpowered one."""
    powered_text, unpowered_text = read_text(powered), read_text(unpowered)
    module, ports = read_ports(powered_text, powered)
    other, other_ports = read_ports(unpowered_text, unpowered)
    signals = [port for port in ports if port.direction != "inout"]
    if (module, signals) != (other, [port for port in other_ports if port.direction != "inout"]):
        raise BenchError(f"{powered} and {unpowered} do not have the same module and signal ports")
    period = settle_period(powered_text, views, powered)
    vectors = stimulus(ports, cycles, seed, start)
    folder = pathlib.Path(folder)
    trace = simulate(powered, views, bench(module, ports, vectors, period), folder / "powered", True)
    against = simulate(unpowered, views, bench(module, other_ports, vectors, period), folder / "unpowered", False)
    outputs = [port for port in ports if port.direction == "output"]
    for rows, path in ((trace, powered), (against, unpowered)):
        if len(rows) != cycles or any(len(values) != len(outputs) for values in rows):
            raise BenchError(f"{path}: the bench printed {len(rows)} of {cycles} cycles, or not every output")
    return compare(trace, against, outputs, (pathlib.Path(powered).name, pathlib.Path(unpowered).name)), trace


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m unflipped_rows.flow.netlist_bench")
    parser.add_argument("powered")
    parser.add_argument("unpowered")
    parser.add_argument("views", nargs="+")
    parser.add_argument("--out", default="build/netlist_bench")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--start", action="append", default=[], metavar="INPUT=VALUE",
                        help="a value that the first cycle holds, such as a reset; may be repeated")
    options = parser.parse_args(argv)
    start = {}
    for item in options.start:
        name, _, value = item.partition("=")
        if not value.isdigit():
            parser.error(f"--start {item}: not INPUT=VALUE")
        start[name] = int(value)
    faults, _ = compare_netlists(options.powered, options.unpowered, options.views, options.out, options.cycles,
                                 options.seed, start)
    for fault in faults:
        print(fault)
    print(f"{len(faults)} mismatches over {options.cycles} cycles")
    return 1 if faults else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"netlist_bench: {error}", file=sys.stderr)
        sys.exit(2)
