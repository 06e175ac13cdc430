import subprocess

import numpy
import pytest

from unflipped_rows.characterise import trial
from helpers import CASES

NETLIST = CASES / "trial" / "inv_schematic.spice"
EDGE_AT = 1e-9
FALL_AT = 2e-6
STOP = 4e-6

SECOND_DECK = """* second simulation of the trial's tt figures, written apart from the trial's own deck
.lib {library} tt
.temp 25
.include {netlist}
.options klu
Vd nd 0 0.5
Vg ng 0 0.5
Xnalone nd ng 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
Vs ps 0 0.5
Xpalone 0 0 ps ps sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
Vdd vdd 0 0.5
Vin in 0 pulse(0 0.5 {edge_at} 100p 100p {high} {period})
Xshape 0 0 vdd vdd in a inv_schematic
Xdut 0 0 vdd vdd a y inv_schematic
Xside1 0 0 vdd vdd a s1 inv_schematic
Xside2 0 0 vdd vdd a s2 inv_schematic
Xside3 0 0 vdd vdd a s3 inv_schematic
Xload1 0 0 vdd vdd y l1 inv_schematic
Xload2 0 0 vdd vdd y l2 inv_schematic
Xload3 0 0 vdd vdd y l3 inv_schematic
Xload4 0 0 vdd vdd y l4 inv_schematic
.control
op
echo "ion_n $&i(vd)"
echo "ion_p $&i(vs)"
tran 0.02n {stop} 0 0.1n
set wr_singlescale
wrdata waves.txt v(a) v(y)
.endc
.end
"""


def crossing(time, wave, rising):
    above = wave > 0.25
    edges = numpy.flatnonzero(above[1:] & ~above[:-1]) if rising else numpy.flatnonzero(~above[1:] & above[:-1])
    if edges.size != 1:
        raise AssertionError(f"{edges.size} {'rising' if rising else 'falling'} crossings")
    index = edges[0]
    share = (0.25 - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


@pytest.mark.ngspice
def test_trial_figures_match_a_second_simulation(tmp_path):
    cell = trial.extracted_cell(NETLIST, "inv_schematic")
    results, _ = trial.run_trial([cell], tmp_path / "trial", corners=("tt",))
    figures = results[cell.label]["tt"]

    folder = tmp_path / "second"
    folder.mkdir()
    (folder / ".spiceinit").write_text(trial.SPICE_INIT)
    (folder / "deck.spice").write_text(SECOND_DECK.format(
        library=trial.model_library(), netlist=NETLIST.resolve(), edge_at=EDGE_AT,
        high=FALL_AT - EDGE_AT, period=2 * STOP, stop=STOP))
    run = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:]
    printed = dict(line.split() for line in run.stdout.splitlines() if line.startswith(("ion_n ", "ion_p ")))

    # currents: trial against one device alone
    assert figures.ion_n == pytest.approx(-float(printed["ion_n"]), rel=0.01)
    assert figures.ion_p == pytest.approx(-float(printed["ion_p"]), rel=0.01)

    # delays: the output rises when the driving node falls
    data = numpy.loadtxt(folder / "waves.txt")
    assert data.shape[1] == 3
    time, a, y = data.T
    first, second = time < FALL_AT, time >= FALL_AT
    rise = crossing(time[first], y[first], True) - crossing(time[first], a[first], False)
    fall = crossing(time[second], y[second], False) - crossing(time[second], a[second], True)
    assert figures.rise_delay == pytest.approx(rise, rel=0.05)
    assert figures.fall_delay == pytest.approx(fall, rel=0.05)
    assert (figures.rise_delay < figures.fall_delay) == (rise < fall)
