import math
import re
import subprocess

import pytest

from unflipped_rows.characterise import cell as cell_model, latch, session
from helpers import CASES, ROOT, captured, full_ramp

CORNER = {"name": "tt_025C_0v50", "process": "tt", "vdd": 0.5, "temp": 25.0}
INDEX = {"slew": [1.5e-9, 3.6e-9, 8.66e-9, 20.8e-9, 50e-9], "load": [0.5e-15, 1.5e-15, 4e-15, 10e-15, 25e-15]}
SLEW = INDEX["slew"][0]
SETUP_LOAD = INDEX["load"][1]
ENERGY_LOAD = INDEX["load"][0]
NETLIST = ROOT / "build" / "extracted" / "DLRTP_DICE.spice"
SWEEP_DECK = CASES / "latch" / "setup_sweep.spice"

# sweep: GATE dips low at the start, so the sweep has a rising edge to be read against. A dip of 40 ns
# leaves the floating stack nodes at other levels and moves the boundary 2 ns later, so it is kept short.
SHUT = 5e-9
OPEN = 10e-9
CLOSE = 360e-9
SWEEP_STEP = 1e-9
SWEEP_OFFSETS = [step * SWEEP_STEP for step in range(50, 63)]

# pass criterion: Q within a tenth of the supply of its new rail, 2 and 5 time units after GATE's
# 50% point plus one ramp
CHECK_UNITS = (2.0, 5.0)

# kit: toxe of every bin of nlowvt_model and plowvt_model, so Cox is 8.32 and 8.16 fF/um2
EPSILON_OX = 3.9 * 8.854e-12
OXIDE = {"sky130_fd_pr__nfet_01v8_lvt": 4.148e-9, "sky130_fd_pr__pfet_01v8_lvt": 4.23e-9}
MODELS = "continuous/models_fet.spice"
SCALE = 1e-6

# The estimate leaves out short-circuit current, which only adds to the simulation, and takes gate
# capacitance at full W L Cox and junctions at zero bias, both high for devices barely on at 0.5 V. The
# band is narrower than a factor of two each side of the 36-device cell's ratio (0.8), so a doubled or
# halved energy falls outside it.
ENERGY_LIMITS = (0.6, 1.45)


class CrossCheckError(ValueError):
    pass


# one session of the characteriser: the probe, one D rise table run and one setup search

@pytest.fixture(scope="module")
def dice():
    return cell_model.load("DLRTP_DICE")


@pytest.fixture(scope="module")
def characterised(dice, tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; make extract writes it")
    folder = tmp_path_factory.mktemp("point")
    plan = latch.point_plan(dice, CORNER, INDEX, SETUP_LOAD)
    plan.table_run("data", True, SLEW, ENERGY_LOAD)
    plan.search("setup", 1, SLEW, SLEW)
    log = latch.simulate(plan, folder, NETLIST)
    wave = latch.run_wave(plan, 0, folder)
    figures = latch.table_figures(plan, plan.runs[0], wave, log["runs"][0], "D rise at the smallest slew and load")
    search = log["searches"][0]
    setup = latch.constraint_value(plan.searches[0], search, "setup of a D rise at the smallest slews")
    return {"unit": log["probe"]["unit"], "energy": figures["energy"], "setup": setup,
            "setup_step": search["value"] - search["failing"], "setup_guard": setup - search["value"]}


# pass criterion and sweep

def read_sweep(text, count):
    """(D's 50% time, [Q at each check]) of every run the sweep printed; count runs are expected."""
    found = []
    for line in text.splitlines():
        if not line.startswith("sweep "):
            continue
        try:
            numbers = [float(word) for word in line.split()[1:]]
        except ValueError:
            raise CrossCheckError(f"unparsed sweep line {line!r}") from None
        if len(numbers) != 1 + len(CHECK_UNITS) or not all(math.isfinite(number) for number in numbers):
            raise CrossCheckError(f"unparsed sweep line {line!r}")
        found.append((numbers[0], numbers[1:]))
    if len(found) != count:
        raise CrossCheckError(f"the sweep printed {len(found)} runs, not {count}")
    return found


def least_passing(points):
    """The least passing offset of (offset, passed) points in any order, above which every point passes;
    the lowest point must fail and the highest pass, so the sweep brackets the boundary."""
    if not points:
        raise CrossCheckError("the sweep has no points")
    if not all(math.isfinite(offset) and isinstance(passed, bool) for offset, passed in points):
        raise CrossCheckError(f"garbled sweep points {points!r}")
    ordered = sorted(points)
    if ordered[0][1]:
        raise CrossCheckError(f"the sweep passes already at its lowest offset {ordered[0][0]:.4g} s")
    if not ordered[-1][1]:
        raise CrossCheckError(f"the sweep fails still at its highest offset {ordered[-1][0]:.4g} s")
    first = next(number for number, (_, passed) in enumerate(ordered) if passed)
    late = [offset for offset, passed in ordered[first:] if not passed]
    if late:
        raise CrossCheckError(f"the sweep passes at {ordered[first][0]:.4g} s but fails above it at {late[0]:.4g} s")
    return ordered[first][0]


def setup_agrees(characterised, swept, tolerance):
    """Both setup values within tolerance of each other."""
    for value in (characterised, swept, tolerance):
        if not isinstance(value, float | int) or not math.isfinite(value):
            raise CrossCheckError(f"setup comparison of {characterised!r} and {swept!r} within {tolerance!r}")
    if tolerance <= 0:
        raise CrossCheckError(f"tolerance {tolerance!r} is not positive")
    return abs(characterised - swept) <= tolerance


def sweep(folder, unit):
    """Q at the checks for D rising at each of SWEEP_OFFSETS before GATE's last fall, in one ngspice run."""
    ramp = full_ramp(SLEW)
    checks = [CLOSE + units * unit + ramp for units in CHECK_UNITS]
    edges = {}
    for name, middle in (("shut", SHUT), ("open", OPEN), ("close", CLOSE)):
        edges[f"{name}_begin"], edges[f"{name}_end"] = middle - ramp / 2, middle + ramp / 2
    deck = SWEEP_DECK.read_text().format(
        library=session.model_library(), netlist=NETLIST, supply=CORNER["vdd"], load=SETUP_LOAD, data_ramp=ramp,
        d_times=" ".join(f"{CLOSE - offset:.9g}" for offset in SWEEP_OFFSETS), early=checks[0], late=checks[1],
        stop=checks[1] + 10e-9, **edges)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(session.SPICE_INIT)
    (folder / "deck.spice").write_text(deck)
    ran = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    assert ran.returncode == 0, ran.stdout[-2000:]
    return read_sweep(ran.stdout, len(SWEEP_OFFSETS))


# capacitance

def model_bins(text, device):
    """Every bin of the model card behind one kit device, as {parameter: value text}."""
    found = re.search(rf"^M{re.escape(device)}\s+(?:\S+\s+){{4}}(\S+)", text, re.M)
    if not found:
        raise CrossCheckError(f"the models hold no {device}")
    bins = []
    for match in re.finditer(rf"^\.model\s+{re.escape(found.group(1))}\.\d+\s+\w+\s*\n((?:\+.*\n?)*)", text, re.M):
        body = re.sub(r"^\+", " ", match.group(1), flags=re.M)
        bins.append({key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", body)})
    if not bins:
        raise CrossCheckError(f"the models hold no bins of {found.group(1)}")
    return bins


def number(text, what):
    """A plain number, or the leading number of {number*factor}. The tt factors on the junction
    capacitances are 1.000 for nfets and 1.004 for pfets."""
    found = re.fullmatch(r"\{?\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*(?:[*/]\s*\w+\s*)?\}?", text.strip())
    if not found:
        raise CrossCheckError(f"{what} = {text!r} is not a number")
    return float(found.group(1))


def oxide_thickness(bins, device):
    values = {number(one.get("toxe", "missing"), f"{device} toxe") for one in bins}
    if len(values) != 1:
        raise CrossCheckError(f"{device} bins give toxe {sorted(values)}, not one value")
    return values.pop()


def sized_bin(bins, device, width, length):
    """The bin that holds a device of width by length metres."""
    inside = [one for one in bins
              if number(one["wmin"], "wmin") <= width * (1 + 1e-9) and width < number(one["wmax"], "wmax")
              and number(one["lmin"], "lmin") <= length * (1 + 1e-9) and length < number(one["lmax"], "lmax")]
    if len(inside) != 1:
        raise CrossCheckError(f"{len(inside)} bins of {device} hold w {width:.3g} m by l {length:.3g} m")
    return inside[0]


def read_extraction(text):
    """Wiring capacitors (net, net, farads) and devices of an extracted cell, nets in lower case."""
    wires, devices = [], []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "CcXx":
            continue
        if words[0][0] in "Cc":
            try:
                farads = float(words[3])
            except (IndexError, ValueError):
                raise CrossCheckError(f"unparsed capacitor {line!r}") from None
            if not math.isfinite(farads) or farads < 0:
                raise CrossCheckError(f"capacitor of {farads} F in {line!r}")
            wires.append((words[1].lower(), words[2].lower(), farads))
            continue
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            sizes = {key: float(sizes[key]) for key in ("w", "l", "ad", "as", "pd", "ps")} | {"m": float(sizes.get("m", 1))}
        except (KeyError, ValueError):
            raise CrossCheckError(f"device without its sizes: {line!r}") from None
        drain, gate, source, body = (net.lower() for net in words[1:5])
        devices.append({"name": words[0], "device": words[5], "drain": drain, "gate": gate, "source": source,
                        "body": body, **sizes})
    if not devices:
        raise CrossCheckError("the extraction holds no devices")
    return wires, devices


def device_capacitors(devices, kit):
    """Gate and zero-bias junction capacitors of each device. kit: {device: model bins}. The gate's other
    plate is taken as the body, which is the source for every device whose gate moves in this cell."""
    found = []
    for device in devices:
        if device["device"] not in kit:
            raise CrossCheckError(f"{device['name']}: no models for {device['device']}")
        bins = kit[device["device"]]
        width, length, count = device["w"] * SCALE, device["l"] * SCALE, device["m"]
        cox = EPSILON_OX / oxide_thickness(bins, device["device"])
        found.append((device["gate"], device["body"], count * width * length * cox))
        card = sized_bin(bins, device["device"], width, length)
        for net, area, perimeter in ((device["drain"], device["ad"], device["pd"]),
                                     (device["source"], device["as"], device["ps"])):
            farads = (number(card["cjs"], "cjs") * area * SCALE ** 2
                      + number(card["cjsws"], "cjsws") * (perimeter * SCALE - width)
                      + number(card["cjswgs"], "cjswgs") * width)
            found.append((net, device["body"], count * farads))
    return found


# switching

def d_rise_swing(model):
    """Each net's move in supplies (1 up, -1 down) as D rises while GATE and RESET_B are high and Q goes
    from 0 to 1, and each net's level afterwards. The open write gate of each written group drives its storage
    node X from DD, the inverted D, through TN and its pfet, and the plain nodes follow through the interlock.
    The enables sit low while the cell writes. Storage stacks are left out, because they are cut off while
    GATE is high."""
    roles = {node.lower(): role for node, role in model.strike.nodes.items()}
    swing = {"d": 1, "q": 1}
    for node, high in model.strike.storage.items():
        group, move = node[1:], 1 if high else -1
        swing[f"x{group}"] = move
        if node in model.strike.enables:
            swing[f"dd{group}"] = swing[f"tn{group}"] = move
    unplaced = sorted(node for node, role in roles.items() if role in ("storage", "data") and node not in swing)
    if unplaced:
        raise CrossCheckError(f"nodes {unplaced} have no move")
    after = {"vpwr": 1, "vgnd": 0, "gate": 1, "reset_b": 1}
    after |= {node: 0 for node, role in roles.items() if role == "enable"}
    after |= {net: int(move > 0) for net, move in swing.items()}
    return swing, after


def tied_to_supply(devices, after):
    """Nets that reach VPWR through devices that are on once the transition is over."""
    tied, frontier = {"vpwr"}, ["vpwr"]
    while frontier:
        net = frontier.pop()
        for device in devices:
            if net not in (device["drain"], device["source"]):
                continue
            if device["gate"] not in after:
                raise CrossCheckError(f"{device['name']}: gate {device['gate']} has no level")
            on = after[device["gate"]] == (1 if "nfet" in device["device"] else 0)
            other = device["source"] if net == device["drain"] else device["drain"]
            if on and other not in tied:
                tied.add(other)
                frontier.append(other)
    return tied


def supply_energy(capacitors, swing, tied, supply):
    """Energy VPWR delivers to linear capacitors as nets move by swing (supplies): each capacitor's change
    of charge, counted on the plates tied to VPWR at the end."""
    if any(move not in (-1, 0, 1) for move in swing.values()):
        raise CrossCheckError(f"moves {swing!r} are not whole supplies")
    charge = 0.0
    for first, second, farads in capacitors:
        if not math.isfinite(farads) or farads < 0:
            raise CrossCheckError(f"capacitor of {farads!r} F between {first} and {second}")
        change = farads * (swing.get(first, 0) - swing.get(second, 0)) * supply
        charge += change * ((first in tied) - (second in tied))
    return charge * supply


def energy_agrees(characterised, estimate, limits=ENERGY_LIMITS):
    """The characterised energy over the estimate lies within limits (lowest, highest)."""
    if not all(isinstance(value, float | int) and math.isfinite(value) for value in (characterised, estimate)):
        raise CrossCheckError(f"energies {characterised!r} and {estimate!r} are not both numbers")
    if estimate <= 0 or characterised <= 0:
        raise CrossCheckError(f"energies {characterised!r} and {estimate!r} are not both positive")
    return limits[0] <= characterised / estimate <= limits[1]


def kit_bins():
    text = (session.model_library().parent / MODELS).read_text()
    return {device: model_bins(text, device) for device in OXIDE}


def estimate(model, kit):
    wires, devices = read_extraction(NETLIST.read_text())
    capacitors = wires + device_capacitors(devices, kit)
    swing, after = d_rise_swing(model)
    return supply_energy(capacitors, swing, tied_to_supply(devices, after), CORNER["vdd"]), capacitors, swing


# cross-checks

@pytest.mark.ngspice
def test_setup_matches_a_sweep_of_its_own(characterised, tmp_path):
    runs = sweep(tmp_path / "sweep", characterised["unit"])
    passed = [(d_time, captured(levels, 1, CORNER["vdd"])) for d_time, levels in runs]
    swept = least_passing([(CLOSE - d_time, ok) for d_time, ok in passed])

    # Each method brackets the boundary only to its own step, and the table value also carries its guard band.
    tolerance = characterised["setup_step"] + SWEEP_STEP + characterised["setup_guard"]
    assert setup_agrees(characterised["setup"], swept, tolerance), \
        f"setup {characterised['setup'] * 1e9:.3f} ns, swept {swept * 1e9:.3f} ns, tolerance {tolerance * 1e9:.2f} ns"

    # wrong variants
    against_rising = least_passing([(OPEN - d_time, ok) for d_time, ok in passed])
    assert not setup_agrees(characterised["setup"], against_rising, tolerance)
    assert not setup_agrees(2 * characterised["setup"], swept, tolerance)


@pytest.mark.ngspice
def test_d_rise_energy_matches_cv2(dice, characterised):
    kit = kit_bins()
    for device, thickness in OXIDE.items():
        assert oxide_thickness(kit[device], device) == thickness
    energy, capacitors, swing = estimate(dice, kit)
    assert energy_agrees(characterised["energy"], energy), \
        f"characterised {characterised['energy'] * 1e15:.3f} fJ, C V2 {energy * 1e15:.3f} fJ"

    # wrong variants: the value doubled or halved, and every moving net charged whole as if it rose
    assert not energy_agrees(2 * characterised["energy"], energy)
    assert not energy_agrees(characterised["energy"] / 2, energy)
    every = sum(farads for first, second, farads in capacitors for net in (first, second) if net in swing and net != "d")
    assert not energy_agrees(characterised["energy"], every * CORNER["vdd"] ** 2)


# pass criterion

def test_capture_just_inside_and_just_past_the_tenth():
    assert captured([0.4501, 0.5], 1, 0.5)
    assert not captured([0.5, 0.4499], 1, 0.5)
    assert captured([0.0499], 0, 0.5) and not captured([0.0501], 0, 0.5)


def test_capture_of_nothing_fails():
    with pytest.raises(ValueError, match="not all numbers"):
        captured([], 1, 0.5)
    with pytest.raises(ValueError, match="not all numbers"):
        captured([0.5, math.nan], 1, 0.5)


# sweep log

def test_sweep_log_reads():
    runs = read_sweep((CASES / "latch" / "sweep_good.txt").read_text(), 3)
    assert runs[0] == (3.12e-07, [0.0317904, 0.0526925]) and runs[-1][1] == [0.5, 0.5]


@pytest.mark.parametrize("case, message", [("sweep_garbled.txt", "unparsed sweep line"),
                                           ("sweep_short.txt", "printed 2 runs, not 3")])
def test_sweep_log_broken(case, message):
    with pytest.raises(CrossCheckError, match=message):
        read_sweep((CASES / "latch" / case).read_text(), 3)


# least passing offset

def test_least_passing_in_either_order():
    points = [(50e-9, False), (51e-9, False), (52e-9, True), (53e-9, True)]
    assert least_passing(points) == 52e-9
    assert least_passing(points[::-1]) == 52e-9


@pytest.mark.parametrize("points, message", [
    ([(50e-9, True), (51e-9, True)], "passes already"),
    ([(50e-9, False), (51e-9, False)], "fails still"),
    ([(50e-9, False), (51e-9, True), (52e-9, False), (53e-9, True)], "fails above it"),
    ([], "no points"),
    ([(math.nan, False), (51e-9, True)], "garbled"),
    ([(50e-9, 0), (51e-9, 1)], "garbled"),
])
def test_least_passing_needs_one_clean_crossing(points, message):
    with pytest.raises(CrossCheckError, match=message):
        least_passing(points)


# setup comparison

@pytest.mark.parametrize("swept, agrees", [(56e-9 + 3.4e-9 - 1e-12, True), (56e-9 + 3.4e-9 + 1e-12, False),
                                           (56e-9 - 3.4e-9 + 1e-12, True), (56e-9 - 3.4e-9 - 1e-12, False)])
def test_setup_just_inside_and_just_past_the_tolerance(swept, agrees):
    assert setup_agrees(56e-9, swept, 3.4e-9) is agrees


@pytest.mark.parametrize("characterised, swept, tolerance", [(None, 56e-9, 3e-9), (56e-9, math.nan, 3e-9),
                                                             (56e-9, 56e-9, 0.0)])
def test_setup_comparison_of_a_missing_value_fails(characterised, swept, tolerance):
    with pytest.raises(CrossCheckError):
        setup_agrees(characterised, swept, tolerance)


# energy comparison

@pytest.mark.parametrize("ratio, agrees", [(0.5999, False), (0.6001, True), (1.4499, True), (1.4501, False)])
def test_energy_just_inside_and_just_past_the_limits(ratio, agrees):
    assert energy_agrees(ratio * 10e-15, 10e-15) is agrees


@pytest.mark.parametrize("characterised, estimate_value", [(math.nan, 10e-15), (10e-15, 0.0), (None, 10e-15),
                                                          (-10e-15, 10e-15)])
def test_energy_comparison_of_a_missing_value_fails(characterised, estimate_value):
    with pytest.raises(CrossCheckError):
        energy_agrees(characterised, estimate_value)


# C V2 by hand

def test_rising_net_charges_its_capacitor_to_ground():
    assert supply_energy([("a", "vgnd", 2e-15)], {"a": 1}, {"vpwr", "a"}, 0.5) == pytest.approx(0.5e-15, abs=0)


def test_falling_net_charges_its_capacitor_to_vpwr():
    assert supply_energy([("vpwr", "a", 2e-15)], {"a": -1}, {"vpwr"}, 0.5) == pytest.approx(0.5e-15, abs=0)


@pytest.mark.parametrize("capacitor, swing", [(("vpwr", "a", 2e-15), {"a": 1}), (("a", "b", 2e-15), {"a": 1, "b": 1}),
                                              (("a", "vgnd", 2e-15), {"a": -1})])
def test_capacitor_that_draws_nothing_from_vpwr(capacitor, swing):
    tied = {"vpwr"} | {net for net, move in swing.items() if move > 0}
    assert supply_energy([capacitor], swing, tied, 0.5) == 0


def test_input_rising_under_a_rising_net_draws_nothing():
    assert supply_energy([("a", "d", 2e-15)], {"a": 1, "d": 1}, {"vpwr", "a"}, 0.5) == 0


def test_broken_capacitor_or_move_fails():
    with pytest.raises(CrossCheckError, match="capacitor of"):
        supply_energy([("a", "vgnd", math.nan)], {"a": 1}, {"vpwr", "a"}, 0.5)
    with pytest.raises(CrossCheckError, match="whole supplies"):
        supply_energy([("a", "vgnd", 1e-15)], {"a": 0.5}, {"vpwr", "a"}, 0.5)


# switching nets

def test_d_rise_moves_the_write_path_and_storage(dice):
    swing, after = d_rise_swing(dice)
    assert swing["x1"] == swing["x3"] == 1 and swing["x2"] == swing["dd2"] == swing["tn4"] == -1
    assert "sp2" not in swing and after["eb2"] == after["en4"] == 0


def test_d_rise_with_an_unplaced_data_node_fails(dice):
    broken = cell_model.load("DLRTP_DICE")
    broken.strike.nodes["DX1"] = "data"
    with pytest.raises(CrossCheckError, match=r"nodes \['dx1'\] have no move"):
        d_rise_swing(broken)


def test_storage_stack_ties_to_vpwr_only_through_an_open_pfet(dice):
    _, devices = read_extraction((ROOT / "cells" / "DLRTP_DICE" / "DLRTP_DICE.spice").read_text().replace(
        "w=0.42 l=0.8", "w=0.42 l=0.8 ad=0 as=0 pd=0 ps=0").replace("w=0.42 l=0.35", "w=0.42 l=0.35 ad=0 as=0 pd=0 ps=0"))
    _, after = d_rise_swing(dice)
    tied = tied_to_supply(devices, after)
    assert {"x1", "x3", "q"} <= tied
    assert not {"x2", "x4", "sp2", "sp4", "eb2", "dd2", "sna4", "d", "gate"} & tied


# extraction and kit

def test_extraction_with_a_garbled_capacitor_fails():
    with pytest.raises(CrossCheckError, match="unparsed capacitor"):
        read_extraction((CASES / "latch" / "extracted_garbled.spice").read_text())


def test_extraction_with_a_device_missing_its_sizes_fails():
    with pytest.raises(CrossCheckError, match="without its sizes"):
        read_extraction((CASES / "latch" / "extracted_no_areas.spice").read_text())


def test_gate_and_junction_by_hand():
    bins = model_bins((CASES / "latch" / "models_one_bin.spice").read_text(), "nfet_test")
    device = {"name": "X0", "device": "nfet_test", "drain": "a", "gate": "g", "source": "vgnd", "body": "vgnd",
              "w": 1.0, "l": 0.5, "ad": 0.2, "as": 0.0, "pd": 1.4, "ps": 1.0, "m": 2.0}
    gate, drain, source = device_capacitors([device], {"nfet_test": bins})
    # 3.9 e0 / 4 nm over 0.5 um2, and 1e-3 F/m2 by 0.2 um2 + 1e-10 F/m by 0.4 um + 2e-10 F/m by 1 um
    assert gate == ("g", "vgnd", pytest.approx(2 * 3.9 * 8.854e-12 / 4e-9 * 0.5e-12, abs=0))
    assert drain == ("a", "vgnd", pytest.approx(2 * (1e-3 * 0.2e-12 + 1e-10 * 0.4e-6 + 2e-10 * 1e-6), abs=0))
    assert source[2] == pytest.approx(2 * 2e-10 * 1e-6, abs=0)


def test_model_bins_that_disagree_on_oxide_fail():
    bins = model_bins((CASES / "latch" / "models_two_oxides.spice").read_text(), "nfet_test")
    with pytest.raises(CrossCheckError, match="not one value"):
        oxide_thickness(bins, "nfet_test")


def test_device_outside_every_bin_fails():
    bins = model_bins((CASES / "latch" / "models_one_bin.spice").read_text(), "nfet_test")
    with pytest.raises(CrossCheckError, match="0 bins"):
        sized_bin(bins, "nfet_test", 20e-6, 0.5e-6)


def test_device_the_models_lack_fails():
    with pytest.raises(CrossCheckError, match="hold no pfet_test"):
        model_bins((CASES / "latch" / "models_one_bin.spice").read_text(), "pfet_test")
