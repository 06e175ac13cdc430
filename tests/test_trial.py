import math

import numpy
import pytest

from unflipped_rows.characterise import trial
from helpers import CASES

SWING = 0.245
CENTRE = 0.25


def tanh_curve(gain, low_margin=None, high_margin=None):
    vin = numpy.arange(trial.SWEEP_POINTS) * trial.SWEEP_STEP
    slope = gain / SWING
    unity = math.acosh(math.sqrt(gain)) / slope if gain > 1 else 0.0
    reach = SWING * math.tanh(slope * unity)
    if low_margin is not None:
        threshold = low_margin + unity + CENTRE - reach
    elif high_margin is not None:
        threshold = CENTRE + reach - unity - high_margin
    else:
        threshold = CENTRE
    return vin, CENTRE - SWING * numpy.tanh(slope * (vin - threshold))


def figures(vin=None, vout=None, ion_n=1e-7, ioff_p=1e-12, ion_p=1e-7, ioff_n=1e-12,
            rise=1e-7, fall=1e-7):
    if vin is None:
        vin, vout = tanh_curve(20)
    return trial.Figures(**trial.transfer_figures(vin, vout), ion_n=ion_n, ioff_n=ioff_n, ion_p=ion_p,
                         ioff_p=ioff_p, idd_low=ioff_n, idd_high=ioff_p, rise_delay=rise,
                         fall_delay=fall)


def failed(result, name):
    return any(entry.startswith(name) for entry in result.failures())


# Transfer figures

def test_symmetric_curve_figures():
    result = figures(*tanh_curve(20))
    assert result.gain == pytest.approx(20, rel=0.01)
    assert result.vil + result.vih == pytest.approx(2 * CENTRE, abs=1e-4)
    assert result.nml == pytest.approx(result.nmh, abs=1e-4)
    assert result.vol < result.vil < result.vih < result.voh
    assert not result.failures()


def test_gain_just_below_one_fails():
    result = figures(*tanh_curve(0.99))
    assert result.gain == pytest.approx(0.99, abs=1e-3)
    assert result.vil is None and result.nml is None
    assert failed(result, "gain")


def test_gain_just_above_one_passes_the_gain_limit():
    result = figures(*tanh_curve(1.01))
    assert result.gain == pytest.approx(1.01, abs=1e-3)
    assert result.vil is not None
    assert not failed(result, "gain")


@pytest.mark.parametrize("margin, fails", [(0.049, True), (0.051, False)])
def test_low_noise_margin_limit(margin, fails):
    result = figures(*tanh_curve(20, low_margin=margin))
    assert result.nml == pytest.approx(margin, abs=2e-4)
    assert failed(result, "NML") == fails
    assert not failed(result, "NMH")


@pytest.mark.parametrize("margin, fails", [(0.049, True), (0.051, False)])
def test_high_noise_margin_limit(margin, fails):
    result = figures(*tanh_curve(20, high_margin=margin))
    assert result.nmh == pytest.approx(margin, abs=2e-4)
    assert failed(result, "NMH") == fails
    assert not failed(result, "NML")


def test_on_off_ratio_limit():
    assert failed(figures(ion_n=9.9e-9, ioff_p=1e-9), "Ion_n/Ioff_p")
    assert failed(figures(ion_p=9.9e-9, ioff_n=1e-9), "Ion_p/Ioff_n")
    assert not figures(ion_n=10e-9, ioff_p=1e-9, ion_p=10e-9, ioff_n=1e-9).failures()


# FO4 edges

def test_unfinished_edge_has_no_delay():
    assert trial.edge_delay(0.5, 0.0, 0.0, 0.2, 1e-8, None, True, "x") == math.inf


def test_finished_edge_without_crossing_raises():
    with pytest.raises(trial.TrialError, match="cand at ss"):
        trial.edge_delay(0.5, 0.0, 0.0, 0.5, 1e-8, None, True, "cand at ss")


def test_edge_delay_is_output_minus_input():
    assert trial.edge_delay(0.0, 0.5, 0.5, 0.0, 2e-8, 5e-8, False, "x") == pytest.approx(3e-8)


# Selection

def by_corner(ss_delay):
    return {corner: figures(rise=ss_delay if corner == "ss" else 1e-8,
                            fall=ss_delay if corner == "ss" else 1e-8) for corner in trial.CORNERS}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_fastest_at_ss_is_chosen(order):
    delays = {"slow": 3e-7, "fast": 2e-7}
    results = {label: by_corner(delays[label]) for label in order}
    assert trial.ranking(results) == ["fast", "slow"]


def test_failing_candidate_is_not_chosen():
    results = {"slow": by_corner(3e-7), "fast": by_corner(1e-7)}
    results["fast"]["fs"] = figures(ion_p=9.9e-9, ioff_n=1e-9)
    assert trial.ranking(results) == ["slow"]


# ngspice log

LABELS = {"d000": "cand A"}


def log(replace=None, drop=None):
    lines = ["Circuit: * device trial", "No. of Data Rows : 1"]
    for section, quantities in trial.SECTIONS.items():
        lines.append(f"trial begin {section}")
        for quantity in quantities:
            if quantity == drop:
                continue
            value = "4.2E-09"
            if replace and quantity in replace:
                value = replace[quantity]
            lines.append(f"trial d000 {quantity} {value}")
        lines.append("trial end")
    return "\n".join(lines)


def test_log_parses():
    values = trial.parse_log(log(replace={"y_rise": ""}), LABELS, "tt")["d000"]
    assert values["ion_n"] == pytest.approx(4.2e-9)
    assert values["y_rise"] is None


def test_missing_measurement_raises():
    with pytest.raises(trial.TrialError, match="cand A at ss: measurement ioff_p is missing"):
        trial.parse_log(log(drop="ioff_p"), LABELS, "ss")


def test_log_cut_off_inside_a_section_raises():
    text = log()
    with pytest.raises(trial.TrialError, match="corner tt: section 'transient' is not closed"):
        trial.parse_log(text[:text.rindex("trial end")], LABELS, "tt")


def test_garbled_line_raises():
    text = log().replace("trial d000 ion_p 4.2E-09", "trial d000 ion_p = 4.2E-09 A")
    with pytest.raises(trial.TrialError, match="corner ff: unparsed line"):
        trial.parse_log(text, LABELS, "ff")


def test_nan_raises():
    with pytest.raises(trial.TrialError, match="cand A at sf: measurement ion_n is nan"):
        trial.parse_log(log(replace={"ion_n": "nan"}), LABELS, "sf")


def test_current_without_value_raises():
    with pytest.raises(trial.TrialError, match="cand A at fs: measurement ioff_n has no value"):
        trial.parse_log(log(replace={"ioff_n": ""}), LABELS, "fs")


def transfer_rows():
    return ["v-sweep v(dc_y_d000)"] + [f"{index * trial.SWEEP_STEP:.8e} 0.25" for index in range(trial.SWEEP_POINTS)]


def test_transfer_curve_with_nan_raises():
    rows = transfer_rows()
    rows[100] = rows[100].replace("0.25", "nan")
    with pytest.raises(trial.TrialError, match="cand A at tt"):
        trial.parse_transfer("\n".join(rows), "d000", "cand A", "tt")


def test_transfer_curve_with_a_garbled_row_raises():
    rows = transfer_rows()
    rows[100] = rows[100].replace("0.25", "0.25V")
    with pytest.raises(trial.TrialError, match="cand A at tt: transfer curve has an unparsed row"):
        trial.parse_transfer("\n".join(rows), "d000", "cand A", "tt")


def test_transfer_curve_cut_short_raises():
    rows = transfer_rows()[:-1]
    with pytest.raises(trial.TrialError, match=f"cand A at tt: transfer curve has {trial.SWEEP_POINTS - 1} points, "
                                               f"not {trial.SWEEP_POINTS}"):
        trial.parse_transfer("\n".join(rows), "d000", "cand A", "tt")


# Candidate table and ports

def test_candidate_table():
    assert len(trial.CANDIDATES) == len(set(trial.CANDIDATES))
    assert all(0.42 <= c.nfet_width <= trial.MAXIMUM_WIDTH for c in trial.CANDIDATES)
    assert all(c.pfet_length >= 0.35 for c in trial.CANDIDATES if c.pfet_model == trial.PFET_LVT)


def test_ports_named_as_roles_keep_their_order(tmp_path):
    netlist = tmp_path / "inv.spice"
    netlist.write_text(".subckt inv A Y VPWR VGND VPB VNB\n.ends\n")
    assert trial.extracted_cell(netlist, "inv").ports == ("A", "Y", "VPWR", "VGND", "VPB", "VNB")


def test_ports_with_other_names_need_the_option(tmp_path):
    netlist = tmp_path / "inv.spice"
    netlist.write_text(".subckt inv in out vdd vss nw sub\n.ends\n")
    with pytest.raises(trial.TrialError, match="--ports"):
        trial.extracted_cell(netlist, "inv")
    ports = trial.port_order("A Y VPWR VGND VPB VNB")
    assert trial.extracted_cell(netlist, "inv", ports).ports == ports


@pytest.mark.ngspice
def test_schematic_inverter_passes(tmp_path, capsys):
    netlist = CASES / "trial" / "inv_schematic.spice"
    status = trial.main(["--netlist", str(netlist), "--subckt", "inv_schematic", "--out", str(tmp_path)])
    printed = capsys.readouterr().out
    assert status == 0, printed
    assert "passes" in printed
    assert (tmp_path / "results.csv").is_file()
