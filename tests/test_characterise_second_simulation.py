import subprocess

import pytest

from unflipped_rows.characterise import cell as cell_model, function, run, session
from helpers import CASES

NETLIST = CASES / "trial" / "inv_schematic.spice"
CORNER = {"name": "tt_025C_0v50", "process": "tt", "vdd": 0.5, "temp": 25.0}
LOADS = [0.5e-15, 25e-15]

OPERATING_POINT = """* second simulation: leakage of the schematic inverter in each state
.lib "{library}" tt
.temp 25
.include "{netlist}"
.option gmin={gmin:g}
vdd vdd 0 0.5
vlow low 0 0
vhigh high 0 0.5
xlow 0 0 vdd vdd low ylow inv_schematic
xhigh 0 0 vdd vdd high yhigh inv_schematic
.control
op
echo "state0 $&i(vdd)"
.endc
.end
"""


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    tree = function.parse("!A")
    model = cell_model.CellModel("inv_schematic", ["VGND", "VNB", "VPB", "VPWR", "A", "Y"], ["A"], {"Y": ("!A", tree)},
                                 [cell_model.Arc("Y", "A", "negative_unate", [{}])], False)
    index = {"slew": [1e-9, 100e-9], "load": LOADS, "response": 2e-6}
    return run.characterise(model, CORNER, index, tmp_path_factory.mktemp("char"), netlist=NETLIST)


@pytest.mark.ngspice
def test_leakage_matches_an_operating_point(characterised, tmp_path):
    (tmp_path / ".spiceinit").write_text(session.SPICE_INIT)
    # Two inverters share one supply, so each state is read from its own deck.
    totals = []
    for state in (0, 1):
        deck = OPERATING_POINT.format(library=session.model_library(), netlist=NETLIST.resolve(), gmin=session.LEAKAGE_GMIN)
        if state:
            deck = deck.replace("xlow 0 0 vdd vdd low ylow", "xlow 0 0 vdd vdd high ylow")
        else:
            deck = deck.replace("xhigh 0 0 vdd vdd high yhigh", "xhigh 0 0 vdd vdd low yhigh")
        (tmp_path / "deck.spice").write_text(deck)
        ran = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True, text=True)
        assert ran.returncode == 0, ran.stdout[-2000:]
        line = next(line for line in ran.stdout.splitlines() if line.startswith("state0 "))
        totals.append(-float(line.split()[1]) * 0.5 / 2)
    stated = {state["when"]: state["watts"] for state in characterised["leakage"]}
    assert stated["!A"] == pytest.approx(totals[0], rel=0.02)
    assert stated["A"] == pytest.approx(totals[1], rel=0.02)
    assert stated["A"] != pytest.approx(stated["!A"], rel=0.5)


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
