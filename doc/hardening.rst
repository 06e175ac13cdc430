Hardening
=========

This document covers what has been measured of the storage cells' resistance to charge from an ion.
So far that is the strike bench of DLRTP_DICE, with single nodes on its extracted netlist and with pairs
of storage nodes on its schematic, and the island check of its layout. The critical-charge search, the
channel strikes of DLRTP_TS3 and the ion-track screen are not built yet and stand in signoff/pending.

Strike bench
------------

``unflipped_rows.hardening.strike`` hits every internal node of a latch, one at a time, with 50 fC and
checks that the latch keeps its state. signoff runs it as the bench ``dice_strike`` at every corner, on
the extracted netlist it hands over. It can also be run by hand, on any netlist of the cell::

    .venv/bin/python -m unflipped_rows.hardening.strike DLRTP_DICE --corner ss_025C_0v50 \
        --netlist cells/DLRTP_DICE/DLRTP_DICE.spice

The charge arrives as a double exponential with a 5 ps rise and a 50 ps fall, written as a PWL whose
43 corners are breakpoints, so ngspice takes fine steps only during the pulse. We use the junction
model of the plan: the current leaves the node when it is struck on an n-diffusion and enters it on a
p-diffusion. Every internal net is struck once for each kind of diffusion it has, as read from the
netlist, so X1 is struck both ways and the node between two series pfets only upwards. The node list
in cell.toml must equal the netlist's internal nets, or the bench stops. Names are compared without
case, because Magic writes the extracted nets in lower case (x1 for X1) and ngspice reads them alike.

Each node is struck in eight scenarios:

.. list-table::
   :header-rows: 1

   * - scenario
     - state
     - strike
   * - hold1, hold0
     - GATE low, Q = 1 or 0, D at the opposite value
     - a quarter of the window after GATE falls
   * - edge1, edge0 at 2, 10 and 40 ns
     - GATE high, D turned to the new value two write times before the strike
     - 2, 10 or 40 ns before the write controls close

The write time and the closing delay (from GATE's 50% point to the last group's GB crossing 50%, which
shuts the pfet half of every write gate after GATE has shut the nfet half) are measured at the start of the same ngspice session, and the closing-edge stimulus is
placed from them, so the offsets hold on any netlist. A run without a strike is made for every
scenario, and it must store the intended value. A strike that would drive a node to the rail it
already sits at (within 10% of the supply) cannot change the cell, and is counted as skipped without
a run.

A case is judged at the end of its window. It is held when every storage node lies within 10% of the
rail of its original level, flipped when every one lies at the opposite level, and unsettled otherwise,
which stops the bench with an error. The window is set per section from the recovery the bench
measured: each is at least four times the longest recovery found there, and the bench also stops with
an error when any case takes longer than a quarter of its window to recover.

.. list-table::
   :header-rows: 1

   * - section
     - window (us)
   * - tt
     - 2
   * - ss
     - 12
   * - ff
     - 1
   * - sf
     - 28
   * - fs
     - 4

On the schematic the windows were 1, 4, 0.5, 8 and 4 us. On the extracted netlist the slowest case is a
hit on X2's n drain 2 ns before the enables close on a write of 0. It does not flip the cell, but the
node sits near the midpoint for a while: it recovers in 336 ns at tt, 2015 ns at ss and 4687 ns at sf
(the ``make check`` run of 2026-12-20 that gave the table below). The windows above hold those
recoveries with room to spare.

At fs the bench also holds one storage node's internal write control (its group's GB, low) at its write
level, with D opposite, for twice the longest recovery of any struck control node in hold. The control
is forced through a switch of 1 kOhm to the rail. This repeats, for each of the four nodes and both
states, what a long hit on a control node would do.

The bench prints the number of flips, the least margin inside the 10% band at the end of any case, the
longest recovery, the longest recovery of a struck control node, and the write and closing times. The
spec rows hold the flips to 0 at all five sections and the held-write flips to 0 at fs.

Results
-------

The figures are from the spec group of the ``make check`` run of 2026-12-20, on the extracted netlist of
DLRTP_DICE (84 devices, with each finger its own device, 42 internal nodes and 480 cases a section).
The schematic columns are from the bench run by hand with ``--netlist`` on the schematic, with the sf
window still at 8 us.

.. list-table::
   :header-rows: 1

   * - section
     - cases run
     - skipped
     - flips
     - least margin (mV)
     - least margin, schematic (mV)
     - longest recovery (ns)
     - longest recovery, schematic (ns)
     - control recovery (ns)
     - write 1 / 0 (ns)
     - closing delay (ns)
   * - tt
     - 208
     - 272
     - 0
     - 49.96
     - 49.94
     - 336
     - 103
     - 30
     - 127 / 126
     - 8.2
   * - ss
     - 226
     - 254
     - 0
     - 49.98
     - 49.96
     - 2015
     - 428
     - 83
     - 459 / 348
     - 29.4
   * - ff
     - 202
     - 278
     - 0
     - 49.75
     - 49.75
     - 107
     - 58
     - 15
     - 54.5 / 59.9
     - 4.0
   * - sf
     - 251
     - 229
     - 0
     - 49.95
     - 49.93
     - 4687
     - 1035
     - 215
     - 972 / 891
     - 76.0
   * - fs
     - 200
     - 280
     - 0
     - 43.30
     - 43.30
     - 524
     - 317
     - 76
     - 263 / 282
     - 3.2

No strike flips the cell at any section, and every strike node is struck in at least one scenario. The
n hits on RST1 to RST4 are always skipped, because those nodes sit at ground while RESET_B is high.
The least margins match the schematic's within 0.03 mV, while every recovery, write and closing delay
is 1.7 to 5.5 times longer, because the extraction adds junction and wiring capacitance to every node.
The slowest recovery is at sf (4687 ns, a sixth of its window). At fs the held write lasts 152 ns,
twice the 76 ns control recovery, and no node flips.

The held write was also probed for longer, with ``--held`` at fs. On the extracted netlist of an earlier
route of the cell (before its met2 left the rails, and not run again since), the cell held every forced
node for 600 and 1200 ns, as the schematic did for 150 to 1200 ns. A forced GB opens
only the pfet half of its write gate and cuts only the nfet half of the feedback, so the forced write
stays ratioed and the node is not pulled over. In the 98-device version, whose enables opened whole
write gates, a node held 300 ns and flipped at 600 ns. One section's bench takes 70 to 85 s of one core
on the schematic. On the extracted netlist, with the longer windows, the whole spec group (five strike
sections, the function rows and 60 mismatch samples) took 169 s on eight cores in the ``make check`` run
of 2026-12-20.

Pair strikes
------------

With ``--pairs`` the bench strikes two storage nodes at the same instant, 50 fC each, in hold1 and
hold0, for all six pairs of X1 to X4. Each node is struck on the diffusion that is off while it holds
its level, so a node at 1 loses charge through its nfet drain and a node at 0 gains it through its
pfet drain. The 12 cases share one ngspice session, and each is judged by the same settle rule and
window as the single-node cases::

    .venv/bin/python -m unflipped_rows.hardening.strike DLRTP_DICE --corner tt_025C_0v50 \
        --netlist cells/DLRTP_DICE/DLRTP_DICE.spice --pairs

The bench prints one line per case, a ``flipped pair`` line for each flip (the stored value, then the
two nodes in the order of ``[strike.storage]``), and the totals ``pair_flips``,
``pair_least_margin_mv`` and ``pair_longest_recovery_ns``. A test holds the flipped pairs of the
schematic at tt to the list in ``[strike.pairs]`` of cell.toml, which the island check and the screen
read.

On the schematic, in runs of ``--pairs`` on 2026-12-20, exactly the eight listed pairs flip at tt and at ss:

.. list-table::
   :header-rows: 1

   * - Q
     - flipped pairs
     - held pairs
   * - 1
     - X1n-X3n, X1n-X4p, X2p-X3n, X2p-X4p
     - X1n-X2p, X3n-X4p
   * - 0
     - X1p-X2n, X1p-X3p, X2n-X4n, X3p-X4n
     - X1p-X4n, X2n-X3p

Every case ends with all four nodes within 0.1 mV of a rail (least margin 49.94 mV at tt and
49.96 mV at ss), so no run comes near the unsettled band. That margin says nothing about how close a
pair is to its critical charge, which is left to the critical-charge search. The held pairs recover
within 64 ns at tt and 168 ns at ss. One section takes about 18 s of wall time on one core.

Checks of the bench
-------------------

The tests hold the pulse to a hand calculation: its PWL carries 50 fC within 1%, and its peak falls
at the closed-form time and value. In ngspice the production pulse, at the production step, charges a
1 pF node to within 1% of Q/C, while an ``exp`` source at a 1 ns step delivers less than half of it.
The settle rule is tested on held, flipped and unsettled levels and either side of the 10% band, and
the bench fails on a node list that differs from the netlist, a garbled or missing log line or
waveform, a reference that does not store its value and a case that recovers too slowly. A copy of the
schematic with its nets in lower case, as Magic writes them, gives the same strike nodes, and a net
missing from the node list is still caught there. The sf window is checked to hold the write time and
the recovery measured on the extracted netlist.

The pair mode's tests check that it builds six pairs per state with each node on its off diffusion,
that both pulses of a pair start at the strike time with opposite signs for an n and a p hit, and that
it fails on a missing or unsettled pair run, a reference that does not store its value and a storage
node whose off diffusion is missing from the netlist.

The fault ``dice_shared_enable`` plants the failing case of the design review's R16: one enable pair,
GB1 and a new EN1, opens the whole write gate and cuts the whole feedback of all four nodes. The bench
finds it at tt in hold, where a hit on GB1 flips the cell. On the current circuit a shared GB alone does
not flip it, because the pins still hold the nfet half of every write gate shut.

The fault ``dice_shared_data`` plants R21's failing case: X4 loses its data inverter and its write gate
takes DD2, so one inverter drives the data of X2 and X4. The bench finds it at fs 2 ns before the write
gate closes, where hits on DD2, on X2 and on the series nodes of both write gates flip the cell. At tt
the same copy ends one case unsettled and at ss one case recovers too slowly for its window, and the
bench stops on both, as it should.

Island check
------------

``unflipped_rows.hardening.islands`` reads a cell's GDS and finds its diffusion islands: diff shapes
that overlap or abut are merged, and shapes that meet only at a corner are joined too, so that a doubtful
contact counts as one island. Each island is n or p by the implant (nsdm or psdm) over it. The gates are the
poly over diff, found as the placement record's own check finds them, and the record is held to them
and to the schematic first: every gate is claimed by exactly one finger of a named device, and the gate
count equals the schematic's devices counted with their m. Every recorded finger is then put on the
island under its gate. A recorded island drawn as two, two recorded islands drawn as one, and an nfet on
a p island are all faults.

The groups come from ``[groups]`` in cell.toml. Every device of the schematic must be in exactly one
group and every group must name devices of the schematic, and no island may hold devices of two
groups. A storage node belongs to the group of the devices whose drain or source it is, so X1 belongs
to G1, and a node that touches devices of two groups stops the check. For each sensitive pair of
``[strike.pairs]`` we take, for each node, the island of the node's struck kind (n while the node is
high) that holds its group's devices, and measure the least edge-to-edge distance between the two.
A pair closer than ``pair_spacing`` of the rule table's ``[hardening]`` fails the cell.

``pair_spacing`` is 2 um. It is our own floor, not a kit rule. With the island order of the
architecture every pair of DLRTP_DICE is two island pitches apart, so a whole group island lies
between its two islands, and the smallest group island holds eight gates (about 6 um). The floor
leaves room for n and p strips of unequal length, which shift the diagonal pairs.

``make islands`` builds the cells and checks every cell that has a layout and ``[groups]``; ``make
check`` runs it as its own phase after the build. A cell with ``[groups]`` and a layout but no GDS
fails. One cell can be run by hand::

    .venv/bin/python -m unflipped_rows.hardening.islands DLRTP_DICE

The GDS, the record and the report default to ``build/gds/CELL.gds``,
``build/gds/CELL.placement.json`` and ``build/reports/CELL.islands.txt`` and can be given with
``--gds``, ``--record`` and ``--report``. The report gives one line per island and one per pair, the
least pair, any faults and the verdict, for example (shortened)::

    cell RING4
    island N1: n, G1
    island P1: p, G1
    pair X1n-X3n while Q=1: 5.190 um, islands N1 and N3
    least pair: X2n-X4n while Q=0, 4.410 um; pair_spacing 2 um
    verdict: pass

A failing cell exits with status 1 and prints each fault on stderr. On DLRTP_DICE it finds eight
islands, one group each, and a least pair of 7.86 um (X3n-X2p, islands N3 and P2); the cells document
gives every pair. The fault ``dice_islands_merged`` draws G3's nfets on G2's n island, and the check
fails it with "island N2 holds devices of groups G2 and G3". The tests use RING4
(``tests/cases/islands``), four interlocked nodes in the groups, pairs and island order of DLRTP_DICE,
drawn in the tests with the project's cell builder. They cover the clean cell, merged and
bridged diffusion, a recorded island cut in two, pairs just inside and just outside the spacing, two
pairs at unequal distances listed in both orders, and each of the faults above.
