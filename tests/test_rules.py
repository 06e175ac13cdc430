import pytest

from unflipped_rows import rules as rule_table
from helpers import rules_with


def test_table_loads():
    rules = rule_table.load()
    assert rules.height == pytest.approx(rules.tracks * rules.track_pitch)
    assert rules["licon.size"] == pytest.approx(0.17)
    assert rules.diff_margin == pytest.approx(0.135)


def test_missing_entry_is_named():
    def drop(data):
        del data["rule"]["licon.spacing"]
    with pytest.raises(rule_table.RuleError, match="licon.spacing"):
        rules_with(drop)


def test_missing_template_entry_is_named():
    def drop(data):
        del data["template"]["nwell_edge"]
    with pytest.raises(rule_table.RuleError, match="nwell_edge"):
        rules_with(drop)


def test_garbled_value_is_named():
    def garble(data):
        data["rule"]["li.width"]["value"] = "0.17um"
    with pytest.raises(rule_table.RuleError, match="li.width"):
        rules_with(garble)


def test_entry_without_kit_rule_id():
    def strip(data):
        del data["rule"]["poly.endcap"]["id"]
    with pytest.raises(rule_table.RuleError, match="poly.endcap"):
        rules_with(strip)


def test_width_just_under_kit_minimum():
    def shrink(data):
        data["rule"]["poly.width"]["value"] = 0.145
    with pytest.raises(rule_table.RuleError, match="poly.width.*under the kit"):
        rules_with(shrink)


def test_width_at_kit_minimum_passes():
    def exact(data):
        data["rule"]["poly.width"]["value"] = data["rule"]["poly.width"]["kit"]
    assert rules_with(exact)["poly.width"] == pytest.approx(0.15)


def test_maximum_just_over_kit():
    def stretch(data):
        data["rule"]["latchup.tap_distance"]["value"] = 15.005
    with pytest.raises(rule_table.RuleError, match="latchup.tap_distance.*over the kit"):
        rules_with(stretch)


def test_value_off_manufacturing_grid():
    def nudge(data):
        data["rule"]["li.spacing"]["value"] = 0.172
    with pytest.raises(rule_table.RuleError, match="li.spacing.*grid"):
        rules_with(nudge)


def test_unknown_rule():
    def add(data):
        data["rule"]["met9.width"] = {"value": 1.0, "kit": 1.0, "id": "m9.1"}
    with pytest.raises(rule_table.RuleError, match="met9.width"):
        rules_with(add)


def test_height_must_be_whole_tracks():
    def stretch(data):
        data["template"]["height"] = 4.1
    with pytest.raises(rule_table.RuleError, match="tracks"):
        rules_with(stretch)


def test_nfet_narrower_than_its_model_bin():
    def narrow(data):
        data["device"]["nfet"]["width"] = 0.36
    with pytest.raises(rule_table.RuleError, match="nfet.*under"):
        rules_with(narrow)


def test_lvt_pfet_shorter_than_its_floor():
    def short(data):
        data["device"]["pfet"]["model"] = "sky130_fd_pr__pfet_01v8_lvt"
        data["device"]["pfet"]["length"] = 0.15
    with pytest.raises(rule_table.RuleError, match="pfet.*length"):
        rules_with(short)


def test_unknown_device_model():
    def swap(data):
        data["device"]["nfet"]["model"] = "nokit_nfet"
    with pytest.raises(rule_table.RuleError, match="nokit_nfet"):
        rules_with(swap)


@pytest.mark.parametrize("width, fails", [(0.415, True), (0.42, False)])
def test_storage_pfet_just_under_the_pfet_width(width, fails):
    def narrow(data):
        data["device"]["storage_pfet"]["width"] = width
    if fails:
        with pytest.raises(rule_table.RuleError, match="storage_pfet.*width.*under 0.42"):
            rules_with(narrow)
    else:
        assert rules_with(narrow).devices["storage_pfet"]["width"] == width


def test_storage_nfet_takes_no_pfet_model():
    def swap(data):
        data["device"]["storage_nfet"]["model"] = "sky130_fd_pr__pfet_01v8_lvt"
    with pytest.raises(rule_table.RuleError, match="storage_nfet.*model"):
        rules_with(swap)


def test_missing_storage_device():
    def drop(data):
        del data["device"]["storage_nfet"]
    with pytest.raises(rule_table.RuleError, match="'storage_nfet' is missing"):
        rules_with(drop)


def test_unknown_device_kind():
    def add(data):
        data["device"]["clock_nfet"] = dict(data["device"]["nfet"])
    with pytest.raises(rule_table.RuleError, match="unknown devices.*clock_nfet"):
        rules_with(add)


def test_missing_file(tmp_path):
    with pytest.raises(rule_table.RuleError, match="rules.toml"):
        rule_table.load(tmp_path / "rules.toml")


def test_unparsable_file(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text("[template\nheight = 4.08\n")
    with pytest.raises(rule_table.RuleError):
        rule_table.load(path)


def test_pair_spacing_loads():
    assert rule_table.load().hardening["pair_spacing"] == pytest.approx(2.0)


def test_missing_hardening_table():
    def drop(data):
        del data["hardening"]
    with pytest.raises(rule_table.RuleError, match=r"missing \[hardening\]"):
        rules_with(drop)


def test_missing_pair_spacing():
    def drop(data):
        del data["hardening"]["pair_spacing"]
    with pytest.raises(rule_table.RuleError, match="'pair_spacing' is missing"):
        rules_with(drop)


@pytest.mark.parametrize("value, message", [("2um", "not a number"), (0.0, "not positive"), (-2.0, "not positive"),
                                            (2.002, "grid")])
def test_garbled_pair_spacing(value, message):
    def garble(data):
        data["hardening"]["pair_spacing"] = value
    with pytest.raises(rule_table.RuleError, match=message):
        rules_with(garble)


def test_unknown_hardening_entry():
    def add(data):
        data["hardening"]["triple_angle"] = 30.0
    with pytest.raises(rule_table.RuleError, match="triple_angle"):
        rules_with(add)
