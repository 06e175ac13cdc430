import os
import subprocess
import sys

from helpers import ROOT

# three nets on one row, each terminal an li1 column over the inner tracks
CASE = """
from unflipped_rows import rules as rule_table
from unflipped_rows.layout.cell import Cell, snap
from unflipped_rows.layout.route import Router

rules = rule_table.load(rule_table.TABLE)
cell = Cell("ROUTE_CASE", 12, rules)
cell.template()
first = snap(rules.rail_width / 2 + rules["met1.spacing"] + rules["met1.width"] / 2)
count = int((cell.height - 2 * first) / rules.pin_y_pitch + 1e-9) + 1
tracks = [snap(first + k * rules.pin_y_pitch) for k in range(count)]
router = Router(cell, tracks)
low, high = tracks[1] - 0.3, tracks[-2] + 0.3
for net, columns in (("A", (0, 4, 8)), ("B", (1, 6)), ("C", (2, 5, 9))):
    for column in columns:
        x = rules.pin_x_offset + column * rules.pin_x_pitch
        cell.rect("li1", x - 0.085, low, x + 0.085, high, net=net)
        router.add(net, x, low, high)
router.route()
for shape in cell.shapes:
    print(shape.layer, shape.box, shape.net)
"""


def drawn(seed):
    environment = dict(os.environ, PYTHONHASHSEED=str(seed), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-c", CASE], cwd=ROOT, env=environment, capture_output=True,
                            text=True, check=True)
    return result.stdout


def test_routes_alike_under_every_hash_seed():
    shapes = drawn(0)
    assert shapes.count("\n") > 20
    for seed in (1, 2, 3, 4):
        assert drawn(seed) == shapes
