from unflipped_rows.characterise import compare_latch, latch

CELL, KIT = compare_latch.CELL, compare_latch.KIT_CELL
TT, SS = compare_latch.CORNERS


def test_document_gives_ratios_and_names_a_stopped_session():
    ours = {"D to Q rise delay (ns)": 100.0, "mean leakage (pW)": 70.0}
    theirs = {"D to Q rise delay (ns)": 5000.0, "mean leakage (pW)": 0.02}
    stopped = latch.LatchError(f"{KIT} at {SS}: the bisection never crosses, both ends fail")
    found = {(CELL, TT): ours, (KIT, TT): theirs, (CELL, SS): ours, (KIT, SS): stopped}
    text = compare_latch.document({CELL: 202.69, KIT: 16.27}, found, {key: 10.0 for key in found}, "2026-12-20")
    rows = [line.split() for line in text.splitlines()]
    assert [TT, "D", "to", "Q", "rise", "delay", "(ns)", "100", "5000", "0.02"] in rows
    assert [TT, "mean", "leakage", "(pW)", "70", "0.02", "3500"] in rows
    assert [SS, "mean", "leakage", "(pW)", "70", "failed"] in rows
    assert f"* {KIT} at {SS}: {stopped}" in text


def test_numbers_keep_four_figures_without_an_exponent():
    assert compare_latch.number(53690.1) == "53690"
    assert compare_latch.number(-32311.5) == "-32310"
    assert compare_latch.number(0.0043234) == "0.004323"
