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

from unflipped_rows.characterise import cell as cell_model, function, latch, measure, session

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIGURATION = ROOT / "signoff" / "library.toml"
BUILD = ROOT / "build" / "char"
EXTRACTED = ROOT / "build" / "extracted"

# Loads in farads. The top entry is each output's max_capacitance.
LOADS = (0.5e-15, 1.5e-15, 5e-15, 15e-15, 50e-15)
PREFERRED = (1, 1.2, 1.5, 2, 2.5, 3, 4, 5, 6, 8)
SLEW_POINTS = 5
SLEW_HEADROOM = 1.25
PROBE_SLEW = 10e-9
PROBE_FAST_SLEW = 0.1e-9
PROBE_WINDOW = 40e-6
LEAD = 1e-9
RESPONSE_FACTOR = 4.0


class CharacteriseError(RuntimeError):
    pass


def _configuration(path, merged, seen):
    path = pathlib.Path(path)
    if path.resolve() in seen:
        raise CharacteriseError(f"{path} is included twice")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CharacteriseError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        _configuration(ROOT / name, merged, seen)
    for entry in data.get("corner", []):
        if "name" not in entry:
            raise CharacteriseError(f"{path}: a [[corner]] has no name")
        merged.setdefault(entry["name"], {}).update(entry)


def corners(path=CONFIGURATION, liberty=None):
    """The [[corner]] entries of a signoff configuration and its includes, merged by name.

    liberty=True keeps the corners that name a Liberty file (the characterised ones), False those that do not.
    """
    merged = {}
    _configuration(path, merged, set())
    found = []
    for name, entry in merged.items():
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            raise CharacteriseError(f"{path}: corner {name} has no {', '.join(missing)}")
        if liberty is None or bool(entry.get("lib")) == liberty:
            found.append({"name": name, "process": entry["process"], "vdd": float(entry["vdd"]),
                          "temp": float(entry["temp"])})
    if not found:
        kind = {None: "", True: " with a Liberty file", False: " without a Liberty file"}[liberty]
        raise CharacteriseError(f"{path}: no [[corner]]{kind}")
    return found


def rounded_up(value):
    """The next preferred number (1, 1.2, 1.5, 2, 2.5, 3, 4, 5, 6, 8) times a power of ten."""
    power = 10 ** math.floor(math.log10(value))
    for step in PREFERRED + (10,):
        if step * power >= value * (1 - 1e-9):
            return step * power
    raise AssertionError(value)


def rounded_down(value):
    """The preferred number times a power of ten at or just under value."""
    power = 10 ** math.floor(math.log10(value))
    for step in reversed(PREFERRED):
        if step * power <= value * (1 + 1e-9):
            return step * power
    raise AssertionError(value)


def slew_index(fastest_slew, worst_slew):
    """Geometric points from the fastest slew a corner produces, rounded down, to the worst with headroom, rounded up."""
    if not 0 < fastest_slew <= worst_slew:
        raise CharacteriseError(f"fastest slew {fastest_slew:.3g} s and worst slew {worst_slew:.3g} s do not make an index")
    bottom, top = rounded_down(fastest_slew), rounded_up(SLEW_HEADROOM * worst_slew)
    ratio = (top / bottom) ** (1 / (SLEW_POINTS - 1))
    return [float(f"{bottom * ratio ** k:.3g}") for k in range(SLEW_POINTS - 1)] + [float(f"{top:.3g}")]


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


def probe_plan(model, corner):
    """Each arc's edges at the largest load behind a 10 ns input, and at the smallest load behind a near step."""
    plan = []
    for arc, output_rising in itertools.product(model.arcs, (True, False)):
        for slew, load in ((PROBE_SLEW, LOADS[-1]), (PROBE_FAST_SLEW, LOADS[0])):
            plan.append(((arc, output_rising, load),
                         transient(model, arc, arc.sides[0], output_rising, slew, load, PROBE_WINDOW, corner["vdd"])))
    return plan


def probe(model, corner, folder):
    """The probe's figures of one cell at one corner, from one session, each with the load it was taken at."""
    plan = probe_plan(model, corner)
    if not plan:
        return []
    waves, _ = session.run(model, corner, EXTRACTED / f"{model.name}.spice", [run for _, run in plan], [], folder)
    measured = []
    for ((arc, output_rising, load), _), wave in zip(plan, waves):
        figures = arc_figures(model, arc, wave, output_rising, load, corner["vdd"], f"{model.name} probe at {corner['name']}")
        measured.append({**figures, "load": load})
    return measured


def worst(measured):
    """(longest delay, longest slew) at the largest load, which need not come from the same edge."""
    heavy = [figures for figures in measured if figures["load"] == LOADS[-1]]
    if not heavy:
        raise CharacteriseError("no arc to probe")
    return max(figures["delay"] for figures in heavy), max(figures["slew"] for figures in heavy)


def fastest(measured):
    """The shortest slew at the smallest load."""
    light = [figures["slew"] for figures in measured if figures["load"] == LOADS[0]]
    if not light:
        raise CharacteriseError("no arc to probe")
    return min(light)


def check_index(result):
    """Every output slew must lie inside the slew index, so the next cell's input is in its table."""
    top = result["index"]["slew"][-1]
    for arc in result["arcs"]:
        for kind in ("rise_transition", "fall_transition"):
            if kind not in arc["tables"]:
                continue
            worst = max(max(row) for row in arc["tables"][kind])
            if worst > top:
                raise CharacteriseError(f"{result['cell']} at {result['corner']['name']}: {arc['related']} to {arc['pin']} "
                                        f"{kind} reaches {worst * 1e9:.4g} ns, beyond the largest slew index {top * 1e9:.4g} ns")


def characterise(model, corner, index, folder, netlist=None, check=True):
    supply = corner["vdd"]
    netlist = netlist or EXTRACTED / f"{model.name}.spice"
    if model.sequential:
        result = latch.characterise(model, corner, index, folder, netlist)
        if check:
            check_index(result)
        return result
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
    parser.add_argument("--configuration", default=str(CONFIGURATION), help="the signoff configuration that names the corners")
    options = parser.parse_args(argv)

    names = options.cells or sorted(path.parent.name for path in (ROOT / "cells").glob("*/cell.toml"))
    models = [cell_model.load(name) for name in names]
    logic = [model for model in models if not model.physical]
    every = corners(options.configuration)
    characterised = corners(options.configuration, liberty=True)
    out = pathlib.Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = max(1, options.jobs)

    # probes, at every corner of the configuration
    def probe_one(job):
        model, corner = job
        start = time.perf_counter()
        return corner["name"], probe(model, corner, out / "probe" / corner["name"] / model.name), time.perf_counter() - start

    measured = {corner["name"]: [] for corner in every}
    seconds = {corner["name"]: 0.0 for corner in every}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for name, figures, spent in pool.map(probe_one, [(model, corner) for corner in every for model in logic]):
            measured[name] += figures
            seconds[name] += spent

    indexes = {}
    for corner in every:
        name = corner["name"]
        worst_delay, worst_slew = worst(measured[name])
        fastest_slew = fastest(measured[name])
        found = {"probe": {"load": LOADS[-1], "input_slew": PROBE_SLEW, "worst_delay": worst_delay, "worst_slew": worst_slew,
                           "light_load": LOADS[0], "light_input_slew": PROBE_FAST_SLEW, "fastest_slew": fastest_slew}}
        line = (f"probe at {name}: worst delay {worst_delay * 1e9:.4g} ns and worst slew {worst_slew * 1e9:.4g} ns at "
                f"{LOADS[-1] * 1e15:g} fF, fastest slew {fastest_slew * 1e9:.4g} ns at {LOADS[0] * 1e15:g} fF")
        if corner in characterised:
            slews = slew_index(fastest_slew, worst_slew)
            found |= {"slew": slews, "load": list(LOADS),
                      "response": RESPONSE_FACTOR * (worst_delay + worst_slew) + measure.ramp_duration(slews[-1])}
            line += f"; slew index {[round(slew * 1e9, 4) for slew in slews]} ns"
        else:
            line += "; no Liberty"
        indexes[name] = found
        print(f"{line} ({seconds[name]:.0f} s)")
    (out / "index.json").write_text(json.dumps(indexes, indent=1) + "\n")

    # tables, at the corners with a Liberty file
    def one(job):
        model, corner = job
        start = time.perf_counter()
        result = characterise(model, corner, indexes[corner["name"]], out / corner["name"] / model.name)
        (out / corner["name"] / f"{model.name}.json").write_text(json.dumps(result, indent=1) + "\n")
        return model.name, corner["name"], time.perf_counter() - start

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for name, corner_name, spent in pool.map(one, [(model, corner) for model in logic for corner in characterised]):
            print(f"{name} at {corner_name}: {spent:.0f} s")
    for model in models:
        if model.physical:
            for corner in characterised:
                (out / corner["name"]).mkdir(parents=True, exist_ok=True)
                (out / corner["name"] / f"{model.name}.json").write_text(
                    json.dumps({"cell": model.name, "corner": corner, "physical": True}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharacteriseError, latch.LatchError, session.SessionError, measure.MeasureError, cell_model.CellError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(2)
