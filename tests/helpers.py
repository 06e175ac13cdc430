import copy
import math
import pathlib
import tomllib

import pytest

from unflipped_rows import rules as rule_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CAPTURE_SHARE = 0.1


def full_ramp(slew):
    """A straight rail-to-rail ramp whose 20% to 80% time is slew."""
    return slew / 0.6


def captured(levels, rail, supply):
    """Q held within a tenth of the supply of rail (0 or 1) at every check."""
    if not levels or not all(math.isfinite(level) for level in levels):
        raise ValueError(f"Q levels {levels!r} are not all numbers")
    return all(abs(level - rail * supply) < CAPTURE_SHARE * supply for level in levels)


def table():
    return tomllib.loads(rule_table.TABLE.read_text())


def rules_with(edit=None):
    data = copy.deepcopy(table())
    if edit:
        edit(data)
    return rule_table.Rules(data, source="test table")


class DeckWritten(Exception):
    pass


def written_deck(monkeypatch, module, main, argv):
    """The deck text that main hands to module.run_ngspice, which is never started."""
    written = []

    def capture(folder, text):
        written.append(text)
        raise DeckWritten

    monkeypatch.setattr(module, "run_ngspice", capture)
    with pytest.raises(DeckWritten):
        main(argv)
    return written[0]
