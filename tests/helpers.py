import copy
import pathlib
import tomllib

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
