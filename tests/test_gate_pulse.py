import json
import math
import subprocess

import pytest

from unflipped_rows.characterise import session
from unflipped_rows.views.liberty_reader import LibertyError, parse
from helpers import CASES, ROOT, captured, full_ramp

NETLIST = ROOT / "build" / "extracted" / "DLRTP_DICE.spice"
DECK = CASES / "latch" / "gate_pulse.spice"
CORNERS = {"tt": "tt_025C_0v50", "ss": "ss_025C_0v50", "ff": "ff_025C_0v50"}
SUPPLY = 0.5
TEMPERATURE = 25
LOAD = 5e-15
NANOSECOND = 1e-9

# sequence, in the cell's time units: GATE closes on the held value, D moves, then the pulse
CLOSE_UNITS = 1.5
TURN_UNITS = 3.0
PULSE_UNITS = 4.5
CHECK_UNITS = (5.0, 8.0)
STEPS_PER_UNIT = 200


class PulseError(ValueError):
    pass


def middle_width(text, cell="DLRTP_DICE", pin="GATE"):
    """(slew, width) in seconds at the middle point of pin's min_pulse_width rise_constraint."""
    library = parse(text)
    if library.attributes.get("time_unit") != "1ns":
        raise PulseError(f"time_unit is {library.attributes.get('time_unit')!r}, not 1ns")
    timings = [timing for timing in library.one("cell", cell).one("pin", pin).all("timing")
               if timing.attributes.get("timing_type") == "min_pulse_width"]
    if len(timings) != 1:
        raise PulseError(f"{cell} {pin} has {len(timings)} min_pulse_width groups")
    constraint = timings[0].one("rise_constraint")
    index = library.one("lu_table_template", constraint.name).attributes.get("index_1")
    if not index:
        raise PulseError(f"template {constraint.name} has no index_1")
    slews = [float(word) for word in index[0].split(",")]
    widths = timings[0].table("rise_constraint")
    if len(widths) != 1 or len(widths[0]) != len(slews) or len(slews) % 2 != 1:
        raise PulseError(f"{len(slews)} slews and widths {widths!r} have no middle point")
    middle = len(slews) // 2
    return slews[middle] * NANOSECOND, widths[0][middle] * NANOSECOND


def time_unit(path):
    """The latch's own time unit from its characterisation result."""
    try:
        unit = json.loads(path.read_text())["unit"]
    except (OSError, ValueError, KeyError) as error:
        raise PulseError(f"{path}: no time unit ({error})") from None
    if not isinstance(unit, float | int) or not math.isfinite(unit) or unit <= 0:
        raise PulseError(f"{path}: time unit {unit!r}")
    return unit


def read_pulse(text):
    """(least, greatest) Q over the check window from the deck's one pulse line."""
    found = [line for line in text.splitlines() if line.startswith("pulse ")]
    if len(found) != 1:
        raise PulseError(f"the deck printed {len(found)} pulse lines")
    try:
        numbers = [float(word) for word in found[0].split()[1:]]
    except ValueError:
        raise PulseError(f"unparsed pulse line {found[0]!r}") from None
    if len(numbers) != 2 or not all(math.isfinite(number) for number in numbers):
        raise PulseError(f"unparsed pulse line {found[0]!r}")
    return numbers[0], numbers[1]


def pulse_deck(process, wanted, slew, width, unit):
    ramp = full_ramp(slew)
    if width < ramp:
        raise PulseError(f"width {width:.4g} s is under the ramp {ramp:.4g} s, so the pulse would not reach the rail")
    times = {}
    for name, middle in (("close", CLOSE_UNITS * unit), ("turn", TURN_UNITS * unit),
                         ("rise", PULSE_UNITS * unit), ("fall", PULSE_UNITS * unit + width)):
        times[f"{name}_begin"], times[f"{name}_end"] = middle - ramp / 2, middle + ramp / 2
    after = PULSE_UNITS * unit + width
    step = unit / STEPS_PER_UNIT
    return DECK.read_text().format(
        library=session.model_library(), process=process, temp=TEMPERATURE, netlist=NETLIST, supply=SUPPLY,
        load=LOAD, held=1 - wanted, wanted=wanted, d_before=(1 - wanted) * SUPPLY, d_after=wanted * SUPPLY,
        check_begin=after + CHECK_UNITS[0] * unit, check_end=after + CHECK_UNITS[1] * unit,
        stop=after + CHECK_UNITS[1] * unit + step, step=step, **times)


def simulate(folder, deck):
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(session.SPICE_INIT)
    (folder / "deck.spice").write_text(deck)
    ran = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    if ran.returncode != 0:
        raise PulseError(f"ngspice exited {ran.returncode}: {ran.stdout[-2000:]}")
    return read_pulse(ran.stdout)


# a pulse of the Liberty width stores either value

@pytest.mark.ngspice
@pytest.mark.parametrize("wanted", [0, 1])
@pytest.mark.parametrize("process", list(CORNERS))
def test_gate_pulse_of_the_liberty_width_stores(process, wanted, tmp_path):
    corner = CORNERS[process]
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; make extract writes it")
    slew, width = middle_width((ROOT / "build" / "lib" / f"unflipped_rows__{corner}.lib").read_text())
    unit = time_unit(ROOT / "build" / "char" / corner / "DLRTP_DICE.json")
    low, high = simulate(tmp_path / "pulse", pulse_deck(process, wanted, slew, width, unit))
    assert captured([low, high], wanted, SUPPLY), \
        (f"{corner}: a GATE pulse of {width * 1e9:.4g} ns at {slew * 1e9:.4g} ns slew leaves Q between "
         f"{low:.4g} and {high:.4g} V, not at {wanted}")


# readers

def test_middle_width_reads_the_middle_point():
    slew, width = middle_width((CASES / "latch" / "width.lib").read_text())
    assert slew == pytest.approx(20e-9, abs=0) and width == pytest.approx(70e-9, abs=0)


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : min_pulse_width", "timing_type : setup_falling", "0 min_pulse_width groups"),
    ('values ("50, 70, 180")', 'values ("50, 70")', "no middle point"),
    ('index_1 ("2, 20, 200")', 'index_1 ("2, 20, 200, 2000")', "no middle point"),
    ('time_unit : "1ns"', 'time_unit : "1ps"', "not 1ns"),
])
def test_middle_width_of_a_broken_library_fails(old, new, message):
    text = (CASES / "latch" / "width.lib").read_text()
    assert old in text
    with pytest.raises(PulseError, match=message):
        middle_width(text.replace(old, new))


def test_middle_width_without_the_pin_fails():
    text = (CASES / "latch" / "width.lib").read_text().replace("pin (GATE)", "pin (CLK)")
    with pytest.raises(LibertyError, match="0 pin groups named GATE"):
        middle_width(text)


def test_time_unit_missing_or_garbled_fails(tmp_path):
    path = tmp_path / "DLRTP_DICE.json"
    with pytest.raises(PulseError, match="no time unit"):
        time_unit(path)
    path.write_text('{"unit": -1e-7}')
    with pytest.raises(PulseError, match="time unit -1e-07"):
        time_unit(path)
    path.write_text('{"unit": 2.9e-7}')
    assert time_unit(path) == 2.9e-7


def test_pulse_line_reads():
    assert read_pulse((CASES / "latch" / "pulse_good.txt").read_text()) == (1.2e-3, 0.498)


@pytest.mark.parametrize("case", ["pulse_short.txt", "pulse_nan.txt"])
def test_pulse_line_broken_fails(case):
    with pytest.raises(PulseError, match="unparsed pulse line"):
        read_pulse((CASES / "latch" / case).read_text())


def test_pulse_line_missing_fails():
    with pytest.raises(PulseError, match="0 pulse lines"):
        read_pulse("ngspice done\n")


def test_pulse_under_its_ramp_fails():
    with pytest.raises(PulseError, match="under the ramp"):
        pulse_deck("tt", 0, 40e-9, 60e-9, 1e-7)
