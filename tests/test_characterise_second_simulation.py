import subprocess

import pytest

from unflipped_rows.characterise import cell as cell_model, function, run, session
from helpers import CASES

NETLIST = CASES / "trial" / "inv_schematic.spice"
KIT_DEVICES = CASES / "characterise" / "inv_kit_devices.spice"
CORNER = {"name": "tt_025C_0v50", "process": "tt", "vdd": 0.5, "temp": 25.0}
SLOW = {"name": "ss_025C_0v50", "process": "ss", "vdd": 0.5, "temp": 25.0}
LOADS = [0.5e-15, 25e-15]

# The reference operating point runs at a gmin far under the characteriser's, so that gmin adds nothing to it.
REFERENCE_GMIN = 1e-21
LEAKAGE_TOLERANCE = 0.01

# power that a gmin of 1e-15 S draws across one junction reverse-biased by the supply
GMIN_SHIFT = 1e-15 * SLOW["vdd"] ** 2

# Each state has an inverter and sources of its own, so one operating point gives both.
OPERATING_POINT = """* second simulation: leakage of an inverter in each input state
.lib "{library}" {process}
.temp {temp:g}
.include "{netlist}"
.option gmin={gmin:g}
vdd0 vdd0 0 {vdd:g}
vin0 a0 0 0
x0 0 0 vdd0 vdd0 a0 y0 inv_kit_devices
vdd1 vdd1 0 {vdd:g}
vin1 a1 0 {vdd:g}
x1 0 0 vdd1 vdd1 a1 y1 inv_kit_devices
.control
op
let power0 = -{vdd:g} * i(vdd0)
let power1 = -{vdd:g} * (i(vdd1) + i(vin1))
echo "power !A $&power0"
echo "power A $&power1"
.endc
.end
"""


def inverter(name):
    return cell_model.CellModel(name, ["VGND", "VNB", "VPB", "VPWR", "A", "Y"], ["A"], {"Y": ("!A", function.parse("!A"))},
                                [cell_model.Arc("Y", "A", "negative_unate", [{}])], False)


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    index = {"slew": [1e-9, 100e-9], "load": LOADS, "response": 2e-6}
    return run.characterise(inverter("inv_schematic"), CORNER, index, tmp_path_factory.mktemp("char"), netlist=NETLIST)


def operating_points(folder):
    """{when: watts} of the second simulation."""
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(session.SPICE_INIT)
    deck = OPERATING_POINT.format(library=session.model_library(), process=SLOW["process"], temp=SLOW["temp"],
                                  netlist=KIT_DEVICES.resolve(), gmin=REFERENCE_GMIN, vdd=SLOW["vdd"])
    (folder / "deck.spice").write_text(deck)
    ran = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout[-2000:]
    found = dict(line.split()[1:] for line in ran.stdout.splitlines() if line.startswith("power "))
    assert set(found) == {"!A", "A"}, ran.stdout[-2000:]
    return {when: float(watts) for when, watts in found.items()}


@pytest.mark.ngspice
def test_leakage_matches_an_operating_point_free_of_gmin(tmp_path):
    # These devices leak so little at ss that a gmin of 1e-15 S would read each state 3% to 5% high.
    index = {"slew": [10e-9], "load": [LOADS[0]], "response": 100e-6}
    result = run.characterise(inverter("inv_kit_devices"), SLOW, index, tmp_path / "char", netlist=KIT_DEVICES, check=False)
    stated = {state["when"]: state["watts"] for state in result["leakage"]}
    for when, reference in operating_points(tmp_path / "second").items():
        assert GMIN_SHIFT > 2 * LEAKAGE_TOLERANCE * reference, f"{when}: too leaky to tell the gmin apart"
        assert stated[when] == pytest.approx(reference, rel=LEAKAGE_TOLERANCE, abs=0), when


@pytest.mark.ngspice
def test_switching_energy_against_cv2(characterised):
    tables = characterised["arcs"][0]["tables"]
    load, supply = LOADS[-1], CORNER["vdd"]

    # A rise draws the load's CV2 plus the cell's own, a fall draws no load energy from VPWR.
    rise_total = tables["rise_power"][0][-1] + load * supply ** 2
    own = rise_total / supply ** 2 - load
    assert 0 < own < 5e-15, f"the output's own capacitance comes out at {own * 1e15:.3g} fF"
    assert abs(tables["fall_power"][0][-1]) < 1e-15 * supply ** 2

    # The input's charge over swing sits within the same few femtofarads.
    assert 0.5e-15 < characterised["capacitance"]["A"]["rise"] < 10e-15
