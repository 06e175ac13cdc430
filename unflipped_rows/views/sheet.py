"""The template sheet, written from the rule table."""

import argparse
import pathlib
import sys

from unflipped_rows import rules as rule_table
from unflipped_rows.views.lef import environment


def render(rules):
    env = environment()
    env.filters["um"] = lambda value: f"{value:.4f}".rstrip("0").rstrip(".")
    lvt_pfet = rules.devices["pfet"]["model"].endswith("_lvt")
    return env.get_template("template.rst.j2").render(
        t=rules.template, devices=rules.devices, rules=rules.rules, layers=rules.layers, lvt_pfet=lvt_pfet,
        met1_offset=rule_table.track_offset(rules.pin_y_pitch), usable=rule_table.usable_tracks(rules))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m unflipped_rows.views.sheet")
    parser.add_argument("--rules", default=str(rule_table.TABLE))
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    out = pathlib.Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(rule_table.load(options.rules)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
