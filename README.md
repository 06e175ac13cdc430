# unflipped-rows

unflipped-rows is a SKY130 standard-cell library on a 12-track row of its own (4.08 um, site
`unflipped_rows_12t` of 0.46 um). Its storage cells are meant to survive charge collected at several
nodes at once, and every cell works from a 0.5 V supply. Every claim of this library is made at 0.50 V
and 25 C, and no other supply or temperature is signed off. Layouts are generated with gdstk from one
rule table (`tech/rules.toml`), and the LEF views are written from the same shapes.

## Cells

| cell | function | state |
|---|---|---|
| INV_1 | Y = !A | drawn and characterised; every drawn and model check passes in signoff |
| TAP | ties the n-well to VPWR and the substrate to VGND | drawn; a rail bench stands in for logic |
| FILL_1 | rails, well and implants only | drawn; a rail bench stands in for logic |
| DLRTP_DICE | D latch, GATE high transparent, RESET_B low clears; DICE storage | drawn in 32 sites between taps and characterised; write, hold, reset, mismatch, single-node and pair strikes pass on the extracted netlist at five sections, at 0.50 V and 25 C |

Away from 0.50 V and 25 C a write into DLRTP_DICE can fail. It fails at sf with 0.45 V and -40 C, and at
fs with 0.45 V and 125 C, where the enable NAND cannot pull its output low enough for the write to take.

Liberty is written for the specification's two corners, `unflipped_rows__tt_025C_0v50` and
`unflipped_rows__ss_025C_0v50`, and for `unflipped_rows__ff_025C_0v50`, which hold checks need, from the
project's own ngspice runs on the extracted netlists. The skewed sections sf and fs at 0.5 V have no
Liberty, but signoff's logic check and every spec row run there too. The ss Liberty's setup times and
pulse widths do not cover sf, where a write of 0 is slowest. The characteriser takes its corners
from `signoff/library.toml`. The committed views are in `views/` (LEF, Liberty, and Verilog timing views
whose specify delays come from the typical Liberty). The Verilog views gain the supply ports VPWR, VGND,
VPB and VNB when `USE_POWER_PINS` is defined.

The row is proved by a routed block of 32 INV_1 in four chains beside a master and slave pair of
DLRTP_DICE latches clocked through one more INV_1. OpenROAD places it on `unflipped_rows_12t` as a user's
flow would: TAP every 27.6 um in every row (the first and last rows included), then global and detailed
placement of every cell, with nothing placed by hand, then routing and FILL_1 in the gaps. OpenSTA times
it at tt, ss and ff, the latch pair's setup and hold included, and the timing phase fails when any pin or
input port exceeds its max_transition or max_capacitance. signoff's routed check runs DRC and LVS on the
block. OpenROAD writes the routed netlist twice, plain
(`build/block/6_final.v`) and with its supply connections (`build/block/6_final_powered.v`), and a test
simulates the two in Icarus Verilog on the same seeded stimulus, with reset_b low in the first cycle, and
compares every output each cycle.

The strike bench (`unflipped_rows.hardening.strike`) hits every internal node of DLRTP_DICE with 50 fC,
in hold and as the latch closes, and every pair of storage nodes with 1 pC. The hardening document gives
its method and results.

Everything else that the specification asks for (the other hardened latches, the plain reference latch,
the voter, the flip-flop, the critical-charge search, the ion-track screen, the specification's own block
and the planted faults not built yet) is listed in `signoff/pending` until it is built.

## Commands

The main job builds every cell and view from source, extracts the cells, runs the device trial on the
extracted INV_1, characterises the cells, writes Liberty and timing views, writes the OpenROAD platform,
builds and times the routed block, and runs signoff:

    make

The tests, which are what CI runs (`.ci/run` calls this after installing what it needs):

    make check

`make check` creates a Python virtual environment in `.venv` from `requirements.txt`, builds, runs the
island check, extracts, runs the device trial, characterises, builds the platform and the routed block, times it, runs pytest
and `signoff run signoff/library.toml`, prints each phase's time and then prints `signoff/pending`.

Other targets: `make template` rewrites the template sheet `doc/template.rst` from the rule table;
`make views` copies freshly built LEF, Liberty and Verilog views into `views/` for committing;
`make pictures` rewrites the cell pictures in `doc/pictures/` from the built GDS;
`make compare` characterises the kit's inverter beside INV_1 and the kit's latch beside DLRTP_DICE, and
rewrites `doc/inv_1_beside_kit.rst` and `doc/dlrtp_dice_beside_kit.rst`; `make compare-latch` does the
latches alone, at one point, without the library's tables;
`make trial-sweep` runs the whole device trial on schematic inverters (about 55 minutes on eight cores);
`make storage-devices` runs the storage-device bench on the DLRTP_DICE schematic (about 4 minutes).
`make islands` builds the cells and runs the island check on every cell that has a layout and `[groups]`.

## Tools

The project needs the machine's sign-off command, `signoff`, with the SKY130 PDK under `$PDK_ROOT`,
Magic, Netgen, KLayout, ngspice 45, Yosys, OpenROAD, OpenSTA and Icarus Verilog on the path. signoff is the
project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed off.

`signoff run signoff/library.toml` judges the cells it lists (INV_1, TAP, FILL_1 and DLRTP_DICE), their
views, the routed block, the specification's rows and the planted faults. The run ends `SIGNOFF OPEN`,
which is not signed off, while `signoff/pending` holds rows. The rows with the project's own keys
(`unflipped-rows:...`) list every cell, study, row
and fault of the specification that is not built yet. No release is cut while `signoff/pending` holds a
row.

Python 3.11 runs the generators and tests with gdstk, jinja2, numpy, scipy and pytest, all installed from
PyPI at the versions in `requirements.txt`.

## Layout of the repository

| folder | contents |
|---|---|
| `tech/` | the rule table and row template |
| `unflipped_rows/` | the Python package: rule loader, cell builder, template and placement-record checks, device trial, characteriser, LEF, Liberty and Verilog writers |
| `cells/NAME/` | each cell's schematic (`NAME.spice`, written by hand), functional Verilog, `layout.py` and `cell.toml` (pins and functions) |
| `benches/` | ngspice decks that signoff runs for the specification's rows |
| `flow/` | OpenROAD platform templates and the routed block's RTL, scripts and constraints |
| `views/` | committed LEF views, held equal to the rebuilt ones by signoff |
| `signoff/` | signoff configuration, the locked limits and the pending list |
| `tests/` | pytest cases, with the inputs we write in `tests/cases/` |
| `doc/` | template sheet, devices, cells, comparison with the kit's inverter, CI times, design review |
