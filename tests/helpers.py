import copy
import pathlib
import tomllib

import pytest

from unflipped_rows import rules as rule_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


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
