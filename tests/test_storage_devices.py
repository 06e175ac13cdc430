import pytest

from unflipped_rows.characterise import storage_devices as storage
from helpers import CASES, ROOT

BUFFER = CASES / "storage_devices" / "buffer.spice"
NO_DEVICES = CASES / "storage_devices" / "no_devices.spice"

NARROW = storage.Candidate(storage.Device(storage.NFET, 0.42, 0.35), storage.Device(storage.PFET, 0.42, 0.8))
WIDE = storage.Candidate(storage.Device(storage.NFET, 0.42, 0.5), storage.Device(storage.PFET, 0.63, 0.8))
PLAN = {"sections": ("tt", "fs"), "mismatch_sections": ("fs",), "samples": 2}


def figures(failures=0, margin=40.0, **others):
    return {"failures": failures, "margin_mv": margin, **others}


def result(candidate, area, leakage, failures=None, samples=None):
    """A result that passes everywhere unless failures or samples say otherwise."""
    nominal = {section: figures() for section in PLAN["sections"]}
    nominal.update(failures or {})
    mismatch = {"fs": samples if samples is not None else [figures(margin=30.0), figures(margin=31.0)]}
    return storage.Result(candidate, area, leakage, nominal, mismatch)


def log(*runs, noise=""):
    lines = [noise]
    for index, found in enumerate(runs):
        lines.append(f"storage begin {index}")
        lines += [f"{name} = {value}" for name, value in found.items()]
        lines.append(f"storage end {index}")
    return "\n".join(lines)


# Schematic

def changed_words(before, after):
    changed = []
    for old, new in zip(before.splitlines(), after.splitlines()):
        changed += [(first, second) for first, second in zip(old.split(), new.split()) if first != second]
    return changed


def test_resize_changes_exactly_the_device_sizes():
    text = BUFFER.read_text()
    resized = storage.resize(text, WIDE)
    assert len(resized.splitlines()) == len(text.splitlines())
    assert [len(line.split()) for line in resized.splitlines()] == [len(line.split()) for line in text.splitlines()]
    changed = changed_words(text, resized)
    assert all(old.split("=")[0] == new.split("=")[0] for old, new in changed if "=" in old)
    assert {new for _, new in changed if "=" not in new} == {storage.PFET}
    assert "XLOAD X VGND sky130_fd_pr__cap_mim_m3_1 w=2 l=2" in resized
    assert "XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=0.5" in resized
    found = storage.devices(resized)
    assert [polarity for _, polarity, _ in found] == ["nfet", "pfet", "nfet", "pfet"]
    assert all(device == (WIDE.nfet if polarity == "nfet" else WIDE.pfet) for _, polarity, device in found)


def test_resize_of_the_latch_touches_every_device_and_nothing_else():
    text = (ROOT / "cells" / "DLRTP_DICE" / "DLRTP_DICE.spice").read_text()
    before = storage.devices(text)
    resized = storage.resize(text, WIDE)
    after = storage.devices(resized)
    assert [(number, polarity) for number, polarity, _ in after] == [(number, polarity) for number, polarity, _ in before]
    assert {device for _, _, device in after} == {WIDE.nfet, WIDE.pfet}
    device_lines = {number for number, _, _ in before}
    for number, (old, new) in enumerate(zip(text.splitlines(), resized.splitlines()), 1):
        if number not in device_lines:
            assert old == new
    assert storage.resize(resized, NARROW) == storage.resize(text, NARROW)


def test_resize_fails_on_a_schematic_with_no_devices():
    with pytest.raises(storage.StorageError, match="no nfet or pfet"):
        storage.resize(NO_DEVICES.read_text(), NARROW)


@pytest.mark.parametrize("line", [
    "XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42",
    "XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=wide",
    "XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=2",
    "XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 stray",
    "XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 W=0.84",
    "XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42\n+ l=0.35",
    "XN1 Y A VGND sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35",
])
def test_a_device_that_cannot_be_read_fails(line):
    with pytest.raises(storage.StorageError):
        storage.resize(f".subckt T A Y VGND VNB\n{line}\n.ends T\n", NARROW)


def test_area_counts_a_contact_beside_each_gate():
    text = BUFFER.read_text()
    overhead = storage.gate_overhead()
    assert overhead == pytest.approx(0.17 + 2 * 0.055)
    assert storage.area(text, overhead) == pytest.approx(2 * 0.42 * (0.15 + overhead) + 2 * 0.84 * (0.15 + overhead))


@pytest.mark.parametrize("fingers, count", [("1", 1), ("2", 2)])
def test_area_counts_each_finger(fingers, count):
    line = f"XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8 m={fingers}"
    overhead = storage.gate_overhead()
    assert storage.area(line, overhead) == pytest.approx(count * 0.42 * (0.8 + overhead))


@pytest.mark.parametrize("fingers", ["0", "1.5", "two"])
def test_fingers_that_are_no_count_fail(fingers):
    with pytest.raises(storage.StorageError):
        storage.devices(f"XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8 m={fingers}")


def test_ports_of_a_missing_subckt_fail():
    with pytest.raises(storage.StorageError, match="no subckt"):
        storage.ports(BUFFER.read_text(), "DLRTP_DICE")


# Pick

def test_least_area_is_picked_in_either_order():
    small = result(NARROW, 12.0, 50e-12)
    large = result(WIDE, 12.1, 20e-12)
    assert storage.pick([small, large], **PLAN) is small
    assert storage.pick([large, small], **PLAN) is small


def test_least_leakage_breaks_an_area_tie_in_either_order():
    leaky = result(NARROW, 12.0, 30e-12)
    tight = result(WIDE, 12.0, 29e-12)
    assert storage.pick([leaky, tight], **PLAN) is tight
    assert storage.pick([tight, leaky], **PLAN) is tight


def test_a_candidate_failing_at_one_section_is_not_picked():
    small = result(NARROW, 12.0, 20e-12, failures={"fs": figures(failures=1, margin=-3.0)})
    large = result(WIDE, 16.0, 40e-12)
    assert storage.pick([small, large], **PLAN) is large
    assert storage.pick([large, small], **PLAN) is large


def test_a_candidate_failing_one_sample_is_not_picked():
    small = result(NARROW, 12.0, 20e-12, samples=[figures(margin=30.0), figures(failures=1, margin=-0.1)])
    large = result(WIDE, 16.0, 40e-12)
    assert storage.pick([small, large], **PLAN) is large


def test_a_candidate_short_of_samples_is_not_picked():
    small = result(NARROW, 12.0, 20e-12, samples=[figures()])
    large = result(WIDE, 16.0, 40e-12)
    assert storage.pick([small, large], **PLAN) is large
    assert "1 of 2 samples at fs" in small.failing(**PLAN)


def test_a_margin_just_below_zero_fails_and_zero_passes():
    assert not storage.passes(figures(margin=-0.001))
    assert storage.passes(figures(margin=0.0))
    assert not storage.passes(figures(failures=1, margin=0.0))


def test_no_pick_when_nothing_passes():
    failing = result(NARROW, 12.0, 20e-12, failures={"tt": figures(failures=2, margin=-40.0)})
    assert storage.pick([failing], **PLAN) is None
    assert storage.pick([], **PLAN) is None


def test_main_exits_non_zero_when_nothing_passes(monkeypatch, tmp_path):
    failing = result(NARROW, 12.0, 20e-12, failures={"tt": figures(failures=2, margin=-40.0)})
    monkeypatch.setattr(storage, "run_bench", lambda *arguments, **options: [failing])
    assert storage.main(["--out", str(tmp_path), "--samples", "2"]) == 1


def test_main_exits_non_zero_when_a_run_fails(monkeypatch, tmp_path):
    def broken(*arguments, **options):
        raise storage.StorageError("run 0 does not print margin_mv")
    monkeypatch.setattr(storage, "run_bench", broken)
    assert storage.main(["--out", str(tmp_path)]) == 2


def test_main_exits_non_zero_on_a_missing_schematic(tmp_path):
    assert storage.main(["--schematic", str(tmp_path / "missing.spice"), "--out", str(tmp_path)]) == 2


# Bench output

def test_two_runs_parse():
    runs = storage.parse_function(log(figures(margin=49.9), figures(failures=2, margin=-12.5)), 2, "case")
    assert [run["margin_mv"] for run in runs] == [49.9, -12.5]
    assert [run["failures"] for run in runs] == [0, 2]


@pytest.mark.parametrize("text", [
    "",
    log({"failures": 0}),
    log({"failures": "0.000000e+00", "margin_mv": "nan"}),
    log({"failures": "garbled", "margin_mv": 40}),
    log({"failures": 0.5, "margin_mv": 40}),
    log(figures(), noise="Error: no such vector margin_mv"),
    log(figures(), noise="doAnalyses: TRAN:  Timestep too small"),
    log(figures()).replace("storage end 0", ""),
    log(figures()) + "\nstorage begin 0\nstorage end 0",
    log(figures()).replace("margin_mv = 40.0", "margin_mv = 40.0\nmargin_mv = 41.0"),
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(storage.StorageError):
        storage.parse_function(text, 1, "case")


def test_a_missing_sample_fails():
    with pytest.raises(storage.StorageError, match="runs"):
        storage.parse_function(log(figures(), figures()), 3, "case")


def test_samples_that_match_fail():
    storage.check_samples_differ([figures(write_1_ns=40.1), figures(write_1_ns=40.2)], "case")
    with pytest.raises(storage.StorageError, match="not redrawn"):
        storage.check_samples_differ([figures(write_1_ns=40.1), figures(write_1_ns=40.2),
                                      figures(write_1_ns=40.1)], "case")


def test_bench_without_a_control_block_fails():
    with pytest.raises(storage.StorageError, match="control"):
        storage.split_bench("* bench\nv1 a 0 1\n.end\n")


def test_mismatch_deck_reseeds_each_sample(tmp_path, monkeypatch):
    monkeypatch.setattr(storage.session, "model_library", lambda: tmp_path / "models.lib")
    bench = "* bench\nv1 a 0 {vdd}\n.control\nop\nprint failures\n.endc\n.end\n"
    lines = storage.function_deck(bench, tmp_path / "cell.spice", "fs_mm", (4, 5)).splitlines()
    assert lines[0] == "* bench"
    assert lines[1].endswith(" fs_mm")
    assert [line for line in lines if line.startswith(("setseed", "reset"))] == ["setseed 4", "reset", "setseed 5", "reset"]
    assert lines.count("op") == 2


# Leakage

def leakage_log(currents, levels=None):
    lines = []
    for index, ((q, _), current) in enumerate(zip(storage.leakage_states(), currents)):
        values = levels[index] if levels else [q, q, 1 - q, q, 1 - q]
        lines.append(f"leakage {index} {current} " + " ".join(f"{value * storage.SUPPLY:g}" for value in values))
    return "\n".join(lines)


def test_leakage_is_the_mean_of_the_four_holds():
    currents = [30e-12, 29e-12, 35e-12, 16e-12]
    assert storage.parse_leakage(leakage_log(currents), "case") == pytest.approx(sum(currents) / 4)


def test_leakage_of_a_state_that_did_not_hold_fails():
    levels = [[1, 1, 0, 1, 0]] * 4
    with pytest.raises(storage.StorageError, match="Q = 0"):
        storage.parse_leakage(leakage_log([30e-12] * 4, levels), "case")


@pytest.mark.parametrize("text", [
    leakage_log([30e-12] * 3),
    leakage_log([30e-12, 30e-12, "garbled", 30e-12]),
    leakage_log([30e-12, -1e-12, 30e-12, 30e-12]),
    leakage_log([30e-12] * 4) + "\nleakage 3",
])
def test_missing_or_garbled_leakage_fails(text):
    with pytest.raises(storage.StorageError):
        storage.parse_leakage(text, "case")


# One section in ngspice

@pytest.mark.ngspice
def test_schematic_devices_pass_at_tt(tmp_path):
    [found] = storage.run_bench([NARROW], tmp_path, sections=("tt",), samples=0, leakage=False, workers=1)
    assert found.nominal["tt"]["failures"] == 0
    assert found.failing(sections=("tt",), mismatch_sections=(), samples=0) == ["no leakage"]
    assert found.nominal["tt"]["margin_mv"] > 0


@pytest.mark.ngspice
def test_short_pfets_lose_the_state_at_fs(tmp_path):
    short = storage.Candidate(NARROW.nfet, storage.Device(storage.PFET, 0.42, 0.35))
    [found] = storage.run_bench([short], tmp_path, sections=("fs",), samples=0, leakage=False, workers=1)
    assert found.nominal["fs"]["failures"] > 0
    assert not storage.passes(found.nominal["fs"])


@pytest.mark.ngspice
def test_every_hold_state_is_solved_at_tt(tmp_path):
    [found] = storage.run_bench([NARROW], tmp_path, sections=(), mismatch_sections=(), samples=0, workers=1)
    assert found.leakage > 0
    assert found.area == pytest.approx(storage.area((tmp_path / NARROW.folder / "DLRTP_DICE.spice").read_text(),
                                                    storage.gate_overhead()))
