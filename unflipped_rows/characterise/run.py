"""Characterise the extracted cells: NLDM delay, transition and energy tables, pin capacitance and leakage."""

import argparse
import itertools
import json
import math
import os
import pathlib
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

from unflipped_rows.characterise import cell as cell_model, function, measure, session

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "library.limits.toml"
BUILD = ROOT / "build" / "char"
EXTRACTED = ROOT / "build" / "extracted"

# Loads in farads. The top entry is each output's max_capacitance.
LOADS = (0.5e-15, 1.5e-15, 4e-15, 10e-15, 25e-15)
SLEW_POINTS = 5
SLEW_FLOOR = 1e-9
SLEW_HEADROOM = 1.25
PROBE_SLEW = 10e-9
PROBE_WINDOW = 40e-6
LEAD = 1e-9
RESPONSE_FACTOR = 4.0


class CharacteriseError(RuntimeError):
    pass


def corners(path=LIMITS):
    data = tomllib.loads(pathlib.Path(path).read_text())
    found = data.get("corner", [])
    if not found:
        raise CharacteriseError(f"{path}: no [[corner]]")
    return [{"name": c["name"], "process": c["process"], "vdd": float(c["vdd"]), "temp": float(c["temp"])} for c in found]


def slow_corner(every):
    slow = [corner for corner in every if corner["process"] == "ss"]
    if not slow:
        raise CharacteriseError("no ss corner to take the slew index from")
    return slow[0]


def rounded_up(value):
    """The next preferred number (1, 1.2, 1.5, 2, 2.5, 3, 4, 5, 6, 8) times a power of ten."""
    power = 10 ** math.floor(math.log10(value))
    for step in (1, 1.2, 1.5, 2, 2.5, 3, 4, 5, 6, 8, 10):
        if step * power >= value * (1 - 1e-9):
            return step * power
    raise AssertionError(value)


def slew_index(worst_slew):
    top = rounded_up(SLEW_HEADROOM * worst_slew)
    if top <= SLEW_FLOOR:
        raise CharacteriseError(f"worst slew {worst_slew:.3g} s is under the index floor")
    ratio = (top / SLEW_FLOOR) ** (1 / (SLEW_POINTS - 1))
    return [float(f"{SLEW_FLOOR * ratio ** k:.3g}") for k in range(SLEW_POINTS - 1)] + [top]


def input_edge(arc, output_rising):
    return output_rising if arc.sense == "positive_unate" else not output_rising


def transient(model, arc, side, output_rising, slew, load, response, supply):
    rising = input_edge(arc, output_rising)
    stop = LEAD + measure.ramp_duration(slew) + response
    sources = {pin: [(0, level * supply), (stop, level * supply)] for pin, level in side.items()}
    start, end = (0.0, supply) if rising else (supply, 0.0)
    sources[arc.related] = [(0, start)] + measure.ramp(start, end, LEAD, slew) + [(stop, end)]
    return session.Transient(sources, load, stop)


def arc_figures(model, arc, waves, output_rising, load, supply, where):
    rising_in = input_edge(arc, output_rising)
    output = waves.volts[session.node(arc.pin)]
    if not measure.settled(output, supply, output_rising):
        raise CharacteriseError(f"{where}: {arc.pin} has not settled by the end of the run")
    cross_in, _ = measure.edge(waves.time, waves.volts[session.node(arc.related)], supply, rising_in, f"{where} {arc.related}")
    cross_out, slew = measure.edge(waves.time, output, supply, output_rising, f"{where} {arc.pin}")
    energy = sum(session.SUPPLY_LEVELS[port] * supply * measure.delivered_charge(waves.time, waves.amperes[session.node(port)])
                 for port in model.supplies)
    if output_rising:
        energy -= load * supply ** 2
    charge = measure.delivered_charge(waves.time, waves.amperes[session.node(arc.related)])
    return {"delay": cross_out - cross_in, "slew": slew, "energy": energy, "charge": charge}


def slowest(candidates):
    """The side state whose delay is longest; its slew and energy go with it."""
    return max(candidates, key=lambda figures: figures["delay"])


def probe(models, corner, folder):
    """Worst delay and slew of every arc at the largest load, from one session at the slow corner."""
    plan, keys = [], []
    supply = corner["vdd"]
    for model in models:
        for arc, output_rising in itertools.product(model.arcs, (True, False)):
            plan.append(transient(model, arc, arc.sides[0], output_rising, PROBE_SLEW, LOADS[-1], PROBE_WINDOW, supply))
            keys.append((model, arc, output_rising))
    measured = []
    for model in models:
        runs = [(k, t) for k, t in zip(keys, plan) if k[0] is model]
        if not runs:
            continue
        waves, _ = session.run(model, corner, EXTRACTED / f"{model.name}.spice", [t for _, t in runs], [],
                               pathlib.Path(folder) / model.name)
        for ((_, arc, output_rising), _), wave in zip(runs, waves):
            measured.append(arc_figures(model, arc, wave, output_rising, LOADS[-1], supply, f"{model.name} probe"))
    return worst(measured)


def worst(measured):
    """(longest delay, longest slew) over the probed edges, which need not come from the same edge."""
    if not measured:
        raise CharacteriseError("no arc to probe")
    return max(figures["delay"] for figures in measured), max(figures["slew"] for figures in measured)


def check_index(result):
    """Every output slew must lie inside the slew index, so the next cell's input is in its table."""
    top = result["index"]["slew"][-1]
    for arc in result["arcs"]:
        for kind in ("rise_transition", "fall_transition"):
            worst = max(max(row) for row in arc["tables"][kind])
            if worst > top:
                raise CharacteriseError(f"{result['cell']} at {result['corner']['name']}: {arc['related']} to {arc['pin']} "
                                        f"{kind} reaches {worst * 1e9:.4g} ns, beyond the largest slew index {top * 1e9:.4g} ns")


def characterise(model, corner, index, folder, netlist=None, check=True):
    supply = corner["vdd"]
    netlist = netlist or EXTRACTED / f"{model.name}.spice"
    slews, loads, response = index["slew"], index["load"], index["response"]
    plan, keys = [], []
    for arc_number, arc in enumerate(model.arcs):
        for output_rising, side_number, i, j in itertools.product((True, False), range(len(arc.sides)),
                                                                   range(len(slews)), range(len(loads))):
            plan.append(transient(model, arc, arc.sides[side_number], output_rising, slews[i], loads[j], response, supply))
            keys.append((arc_number, output_rising, side_number, i, j))
    states = [dict(zip(model.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(model.inputs))]
    waves, watts = session.run(model, corner, netlist, plan, states, folder)

    found = {}
    for key, wave in zip(keys, waves):
        arc_number, output_rising, side_number, i, j = key
        arc = model.arcs[arc_number]
        where = f"{model.name} at {corner['name']}, {arc.related} to {arc.pin}, slew {slews[i]:.3g}, load {loads[j]:.3g}"
        found[key] = arc_figures(model, arc, wave, output_rising, loads[j], supply, where)

    result = {"cell": model.name, "corner": corner, "index": {"slew": slews, "load": loads}, "arcs": [],
              "capacitance": {}, "leakage": []}
    for arc_number, arc in enumerate(model.arcs):
        tables = {}
        for output_rising in (True, False):
            edge = "rise" if output_rising else "fall"
            chosen = [[slowest([found[arc_number, output_rising, side, i, j] for side in range(len(arc.sides))])
                       for j in range(len(loads))] for i in range(len(slews))]
            tables[f"cell_{edge}"] = [[point["delay"] for point in row] for row in chosen]
            tables[f"{edge}_transition"] = [[point["slew"] for point in row] for row in chosen]
            tables[f"{edge}_power"] = [[point["energy"] for point in row] for row in chosen]
        result["arcs"].append({"pin": arc.pin, "related": arc.related, "sense": arc.sense, "tables": tables})
    for pin in model.inputs:
        numbers = [number for number, arc in enumerate(model.arcs) if arc.related == pin]
        if not numbers:
            raise CharacteriseError(f"{model.name}: input {pin} has no arc to take its capacitance from")
        arc = model.arcs[numbers[0]]
        charges = {}
        for output_rising in (True, False):
            rising_in = input_edge(arc, output_rising)
            charges["rise" if rising_in else "fall"] = abs(found[numbers[0], output_rising, 0, 0, 0]["charge"]) / supply
        result["capacitance"][pin] = charges
    for levels, value in zip(states, watts):
        result["leakage"].append({"when": function.when_text(levels), "watts": value})
    if check:
        check_index(result)
    return result


def workers():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m unflipped_rows.characterise.run")
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: every cell with a cell.toml)")
    parser.add_argument("--out", default=str(BUILD))
    parser.add_argument("--jobs", type=int, default=workers())
    options = parser.parse_args(argv)

    names = options.cells or sorted(path.parent.name for path in (ROOT / "cells").glob("*/cell.toml"))
    models = [cell_model.load(name) for name in names]
    logic = [model for model in models if not model.physical]
    every = corners()
    out = pathlib.Path(options.out)
    out.mkdir(parents=True, exist_ok=True)

    began = time.perf_counter()
    worst_delay, worst_slew = probe(logic, slow_corner(every), out / "probe")
    slews = slew_index(worst_slew)
    response = RESPONSE_FACTOR * (worst_delay + worst_slew) + measure.ramp_duration(slews[-1])
    index = {"slew": slews, "load": list(LOADS), "response": response,
             "probe": {"corner": slow_corner(every)["name"], "load": LOADS[-1], "input_slew": PROBE_SLEW,
                       "worst_delay": worst_delay, "worst_slew": worst_slew}}
    (out / "index.json").write_text(json.dumps(index, indent=1) + "\n")
    print(f"probe at {slow_corner(every)['name']}: worst delay {worst_delay * 1e9:.4g} ns, worst slew "
          f"{worst_slew * 1e9:.4g} ns at {LOADS[-1] * 1e15:g} fF; slew index {[round(s * 1e9, 4) for s in slews]} ns "
          f"({time.perf_counter() - began:.0f} s)")

    jobs = [(model, corner) for model in logic for corner in every]

    def one(job):
        model, corner = job
        start = time.perf_counter()
        result = characterise(model, corner, index, out / corner["name"] / model.name)
        (out / corner["name"] / f"{model.name}.json").write_text(json.dumps(result, indent=1) + "\n")
        return model.name, corner["name"], time.perf_counter() - start

    with ThreadPoolExecutor(max_workers=max(1, min(options.jobs, len(jobs) or 1))) as pool:
        for name, corner_name, seconds in pool.map(one, jobs):
            print(f"{name} at {corner_name}: {seconds:.0f} s")
    for model in models:
        if model.physical:
            for corner in every:
                (out / corner["name"]).mkdir(parents=True, exist_ok=True)
                (out / corner["name"] / f"{model.name}.json").write_text(
                    json.dumps({"cell": model.name, "corner": corner, "physical": True}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharacteriseError, session.SessionError, measure.MeasureError, cell_model.CellError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(2)
