Hardening
=========

This document covers what has been measured of the storage cells' resistance to charge from an ion.
So far that is the strike bench of DLRTP_DICE, with single nodes and with pairs of storage nodes at a
larger charge, on its schematic and its extracted netlist, a probe of hits inside its setup window, and
the island check of its layout. The critical-charge search, the channel strikes of DLRTP_TS3 and the
ion-track screen are not built yet and stand in signoff/pending.

Strike bench
------------

``unflipped_rows.hardening.strike`` hits every internal node of a latch, one at a time, with 50 fC and
checks that the latch keeps its state. signoff runs it as the bench ``dice_strike`` at every corner, on
the extracted netlist it hands over. It can also be run by hand, on any netlist of the cell::

    .venv/bin/python -m unflipped_rows.hardening.strike DLRTP_DICE --corner ss_025C_0v50 \
        --netlist build/extracted/DLRTP_DICE.spice

DLRTP_DICE is the 36-device latch that writes two nodes (Architecture, section DICE latch). X2 and X4
are written, each through its own group G2 or G4, and X1 and X3 are plain DICE nodes of one pfet and
one nfet each. G2 has seven internal nodes besides X2, and G4 the same seven with a 4:

.. list-table::
   :header-rows: 1

   * - node
     - kind
     - what it is
   * - X1, X3
     - storage
     - plain DICE nodes, with no enable
   * - X2, X4
     - storage
     - the written nodes, at the complement of Q
   * - SP2
     - storage stack
     - between X2's storage pfet and the pfet that cuts it off while GATE is high
   * - SNA2, SNB2
     - storage stack
     - in X2's pull-down, between the nfet cut by EB2, the one cut by RESET_B and the storage nfet
   * - EB2
     - enable
     - NAND of GATE and RESET_B, low while X2 is written
   * - EN2
     - enable
     - between the two nfets of that NAND
   * - DD2
     - data
     - the complement of D, from X2's own data inverter
   * - TN2
     - data
     - between the two series nfets of X2's write gate

The charge arrives as a double exponential with a 5 ps rise and a 50 ps fall, written as a PWL whose
43 corners are breakpoints, so ngspice takes fine steps only during the pulse. We use the junction
model of the plan: the current leaves the node when it is struck on an n-diffusion and enters it on a
p-diffusion. Every internal net is struck once for each kind of diffusion it has, as read from the
netlist, so X1 is struck both ways and SP2, which lies between two series pfets, only upwards. That
gives 26 node and diffusion pairs. The node list in cell.toml must equal the netlist's internal nets,
or the bench stops. Names are compared without case, because Magic writes the extracted nets in lower
case (x1 for X1) and ngspice reads them alike.

Each node is struck in eight scenarios, so a section has 208 cases:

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
     - 2, 10 or 40 ns before the enables close

The write time and the closing delay are measured at the start of the same ngspice session, and the
closing-edge stimulus is placed from them, so the offsets hold on any netlist. The closing delay runs
from GATE's 50% point to the later of EB2 and EB4 rising through 50%. GATE itself shuts the nfet half
of each write gate and reconnects the pull-ups, and EB2 and EB4 shut the pfet halves and reconnect the
pull-downs last. A run without a
strike is made for every scenario, and it must store the intended value. A strike that would drive a
node to the rail it already sits at (within 10% of the supply) cannot change the cell, and is counted
as skipped without a run.

A case is judged at the end of its window. It is held when every storage node lies within 10% of the
rail of its original level, flipped when every one lies at the opposite level, and unsettled otherwise,
which stops the bench with an error. The bench also stops with an error when any case takes longer
than a quarter of its window to recover.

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

The windows were set from the recoveries of the earlier 84-device cell on its extracted netlist, each
at least four times the longest found there (4687 ns at sf). The 36-device cell recovers far sooner.
Its slowest case takes under a tenth of its window (498 ns of 4 us at fs), so the windows are kept as
they are.

At fs the bench also holds each written node's enable (EB2 or EB4) low, with D opposite, for twice
the longest recovery of any struck enable node in hold. The enable is forced through a switch of
1 kOhm to the rail. This repeats, for both written nodes and both states, what a long hit on an
enable node would do. A forced EB2 opens only the pfet half of X2's write gate and cuts only X2's
pull-down, because GATE, still low, keeps the nfet half shut and X2's pull-up connected.

The bench prints the number of flips, the least margin inside the 10% band at the end of any case, the
longest recovery, the longest recovery of a struck enable node, and the write and closing times. The
spec rows hold the flips to 0 at all five sections and the held-write flips to 0 at fs.

Results
-------

The figures below are from the bench run by hand at each section on 2026-12-20, on the extracted
netlist that ``signoff extract signoff/library.toml`` wrote that day from the cell as drawn (36 devices,
18 internal nodes, 208 cases a section)::

    .venv/bin/python -m unflipped_rows.hardening.strike DLRTP_DICE --corner tt_025C_0v50 \
        --netlist build/extracted/DLRTP_DICE.spice

The schematic columns come from the same command with ``--netlist cells/DLRTP_DICE/DLRTP_DICE.spice``,
run the same day. Write and closing times are given for a 1 and a 0.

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
     - enable recovery (ns)
     - write 1 / 0 (ns)
     - closing delay 1 / 0 (ns)
   * - tt
     - 84
     - 124
     - 0
     - 49.97
     - 49.98
     - 120
     - 45.9
     - 20.9
     - 106 / 109
     - 9.6 / 9.9
   * - ss
     - 92
     - 116
     - 0
     - 49.98
     - 49.98
     - 642
     - 188
     - 117
     - 354 / 538
     - 51.7 / 51.9
   * - ff
     - 80
     - 128
     - 0
     - 49.89
     - 49.89
     - 53.2
     - 19.1
     - 7.6
     - 40.4 / 40.4
     - 4.0 / 4.2
   * - sf
     - 96
     - 112
     - 0
     - 49.94
     - 49.94
     - 1655
     - 628
     - 284
     - 351 / 1314
     - 139.7 / 138.6
   * - fs
     - 80
     - 128
     - 0
     - 45.20
     - 45.20
     - 498
     - 206
     - 6.0
     - 309 / 99.5
     - 3.0 / 3.3

No strike flips the cell at any section, on the extraction or on the schematic. EN2 and EN4 are never
struck. Each has only n diffusion and sits at ground between its NAND's nfets while RESET_B is high,
so every hit on it is skipped. Every other node is struck in at least one scenario. The least margins
match the schematic's within 0.01 mV, while every recovery is 2.4 to 3.4 times longer, because the
extraction adds junction and wiring capacitance to every node. The slowest case takes under a tenth of
its window (498 ns of 4 us at fs).

At fs the held write lasts 12.0 ns, twice the 6.0 ns enable recovery, and no node flips (least margin
45.2 mV). The held write was also run for longer, with ``--held 600e-9``, ``1200e-9`` and ``2400e-9``
at fs on the same extraction, and the cell kept its state in all four runs of each. While EB2 is held
low with Q = 1, X2 is written to 1, but X1 and X3 do not follow. X1 stays at 0.49 V, because its pull-up
is still on through X4 and beats its pull-down, and X3 floats at its level because X2 turns off its
pfet while X4 keeps its nfet off. X2 returns to 0 when EB2 is released. With Q = 0 the pfet half of
the write gate cannot pull X2 below 0.48 V. One section's bench takes 20 to 25 s of one core on either
netlist, with three sections running at once, and each ``--held`` command about 7 s.

Pair strikes
------------

With ``--pairs`` the bench strikes two storage nodes at the same instant, in hold1 and hold0, for all six
pairs of X1 to X4. Each node is struck on the diffusion that is off while it holds its level, so a node at
1 loses charge through its nfet drain and a node at 0 gains it through its pfet drain. Each node of a pair
takes 1 pC unless ``--charge`` gives another value in fC (1 to 10000), while single nodes are always
struck with 50 fC. The 12 cases share one ngspice session and are judged by the same settle rule as the
single-node cases::

    .venv/bin/python -m unflipped_rows.hardening.strike DLRTP_DICE --corner tt_025C_0v50 \
        --netlist cells/DLRTP_DICE/DLRTP_DICE.spice --pairs

The pair mode has windows of its own, twice the single-node ones:

.. list-table::
   :header-rows: 1

   * - section
     - pair window (us)
   * - tt
     - 4
   * - ss
     - 24
   * - ff
     - 2
   * - sf
     - 56
   * - fs
     - 8

A held pair close to its flipping charge can take a long time to settle. In the sweep below, X1p-X3p at
150 fC at sf took 8.5 us, and X1p-X3p at 600 fC at ss took 1.3 us. A quarter of each window holds the
slowest recovery the sweep found at its section, whatever the charge.

The bench prints the charge (``pair_charge_fc``), one line per case, a ``flipped pair`` line for each
flip (the stored value, then the two nodes in the order of ``[strike.storage]``), and the totals
``pair_flips``, ``pair_least_margin_mv`` and ``pair_longest_recovery_ns``.

Which pairs flip depends on the section and on the charge, because X1 and X3 are plain DICE nodes and
the cell is no longer symmetric under rotation. We swept the schematic from 50 fC to 2 pC a node at all
five sections. Six pairs flip at every section from 50 fC up. The other two have thresholds:

.. list-table::
   :header-rows: 1

   * - pair
     - tt
     - ss
     - ff
     - sf
     - fs
   * - X1p-X3p (Q = 0)
     - 500 to 600 fC
     - 600 to 800 fC
     - 500 to 600 fC
     - 150 to 250 fC
     - holds at 2 pC
   * - X1n-X3n (Q = 1)
     - flips at 50 fC
     - flips at 50 fC
     - flips at 50 fC
     - 500 to 600 fC
     - flips at 50 fC

Each range gives the highest charge that held and the lowest that flipped. The union over the five
sections is the same eight pairs at every charge from 250 fC to 2 pC. We strike with 1 pC because it
lies well above every threshold found (the highest is under 800 fC, at ss), so a threshold that rises
by a quarter on the extraction still lies below it, and no case sits near a threshold, where recovery
is slow. Three of
the 60 sessions of the sweep stopped with "timestep too small" at the strike (300 fC at fs, 1.2 pC at ff
and 2 pC at sf). At 1 pC every section of the sweep ran. A session that stops fails the bench and is
never read as a hold.

On the schematic at 1 pC, in runs of ``--pairs`` on 2026-12-20, the same four pairs flip at every
section while Q = 1, and the pairs that flip while Q = 0 differ only at fs:

.. list-table::
   :header-rows: 1

   * - section
     - flipped, Q = 1
     - flipped, Q = 0
     - least margin (mV)
     - longest recovery (ns)
   * - tt
     - X1n-X3n, X1n-X4p, X2p-X3n, X2p-X4p
     - X1p-X2n, X1p-X3p, X2n-X4n, X3p-X4n
     - 49.98
     - 34
   * - ss
     - the same
     - the same
     - 49.98
     - 159
   * - ff
     - the same
     - the same
     - 49.89
     - 19
   * - sf
     - the same
     - the same
     - 49.94
     - 552
   * - fs
     - the same
     - X1p-X2n, X2n-X4n, X3p-X4n
     - 45.20
     - 183

A later run of the same command on the current schematic, also on 2026-12-20, flips the same pairs at
tt, ss, sf and fs, with longest recoveries of 41, 169, 679 and 237 ns. At ff it stops with "timestep
too small" at the strike of X1p-X4n while Q = 0, so the bench fails there.

X1n-X2p, X3n-X4p, X1p-X4n and X2n-X3p held in every session of the sweep, up to 2 pC. The union is
the list in ``[strike.pairs]`` of cell.toml, which the island check and the screen read:

.. list-table::
   :header-rows: 1

   * - Q
     - sensitive pairs
   * - 1
     - X1n-X3n, X1n-X4p, X2p-X3n, X2p-X4p
   * - 0
     - X1p-X2n, X1p-X3p, X2n-X4n, X3p-X4n

On the extracted netlist at 1 pC, in runs of ``--pairs`` on 2026-12-20, the flipped pairs are those of
the schematic at every section, so the union is again the list in ``[strike.pairs]``::

    .venv/bin/python -m unflipped_rows.hardening.strike DLRTP_DICE --corner tt_025C_0v50 \
        --netlist build/extracted/DLRTP_DICE.spice --pairs

.. list-table::
   :header-rows: 1

   * - section
     - flipped, Q = 1
     - flipped, Q = 0
     - least margin (mV)
     - longest recovery (ns)
   * - tt
     - X1n-X3n, X1n-X4p, X2p-X3n, X2p-X4p
     - X1p-X2n, X1p-X3p, X2n-X4n, X3p-X4n
     - 49.98
     - 104
   * - ss
     - the same
     - the same
     - 49.98
     - 439
   * - ff
     - the same
     - the same
     - 49.89
     - 49
   * - sf
     - the same
     - the same
     - 49.94
     - 1330
   * - fs
     - the same
     - X1p-X2n, X2n-X4n, X3p-X4n
     - 45.20
     - 466

The slowest held pair (1330 ns at sf) takes under a fortieth of its window.

A test runs the pair mode at all five sections, one ngspice process a section and as many at once as
there are cores, and holds the union to that list. It runs once on the schematic and once on
``build/extracted/DLRTP_DICE.spice``, which ``make check`` writes with ``signoff extract`` before pytest.
The extracted variant fails when that file is missing. The schematic variant fails at ff, as above.
One section takes 8 to 11 s of one core on either netlist.

Setup window
------------

A closing-edge strike only tests the hardening when D has met setup. A latch whose D changes inside
its setup window is still being written as it closes, and a hit on the node being written can delay
that write past the close, in this latch as in any other. ``unflipped_rows.hardening.setup_probe``
measures where that stops. It holds GATE high with D at the old value, turns D a lead time before
GATE's 50% point, and strikes every internal node with 50 fC a set time before the enables close, as
the closing-edge scenarios do. D stays at its new value after the close, so hold is met. Each timing
has its own run without a strike, and each hit is judged against what that run stores::

    .venv/bin/python -m unflipped_rows.hardening.setup_probe DLRTP_DICE --corner fs_025C_0v50 \
        --netlist build/extracted/DLRTP_DICE.spice --lead 25 --lead 50 --lead 100 --lead 150

The probe always adds the setup time of the slowest signed corner as a lead. It reads the setup_falling
tables of D against GATE from ``build/lib/unflipped_rows__ss_025C_0v50.lib`` (``--liberty`` gives
another file, and ``--setup`` a time in ns instead), rise_constraint for a rising D and
fall_constraint for a falling one. Each table is read at the bench's 5 ns edges, a 3 ns slew from 20%
to 80%, extended linearly below the table's first point (4 ns) as STA does. A hit is held, tipped or
unresolved, the last when the cell is not at rails by the end of the run or reaches them later than
a quarter of it. Near its setup time the latch can balance for microseconds, so each run goes on for
four strike windows after its hit (16 us at fs). The probe passes when every run with D meeting setup
stores the new value and every hit there holds it, and at least one hit inside the setup window tips
the latch, which shows that the stimulus reaches the cell. Otherwise it exits with status 1.

The Liberty that the characterisation wrote on 2026-12-20 gives a setup time at ss of 179.8 ns for a
rising D and 374.7 ns for a falling one. We ran the command above on that day on the extracted netlist
of the cell as drawn, at fs with leads of 25 to 170 ns and at tt with leads of 25 to 150 ns, with hits
2, 5 and 20 ns before the close. Both runs passed:

.. list-table::
   :header-rows: 1

   * - D
     - lead (ns)
     - fs
     - tt
   * - rising
     - 25
     - stores 0, nothing tips
     - stores 0, X3p tips at 20 ns, and hits on X2n, DD2n and TN2n are unresolved there
   * - rising
     - 50
     - stores 0, nothing tips
     - stores 0, six nodes tip at 2 ns and four at 5 and 20 ns
   * - rising
     - 100
     - stores 1, seven nodes tip at every offset (X1n, X2p, DD2p, X3n, X4p, DD4p, and SP2p or EB2p)
     - stores 1, X2p tips at 20 ns, and a hit on DD2p is unresolved there
   * - rising
     - 110, 120
     - stores 1, X2p and DD2p tip at every offset, with X1n, SP2p, X4p or DD4p at some
     - not run
   * - rising
     - 130
     - stores 1, X2p and DD2p tip at 20 ns
     - not run
   * - rising
     - 150, 170
     - stores 1, holds
     - stores 1, holds at 150
   * - rising
     - 179.8 (ss setup)
     - stores 1, holds
     - stores 1, holds
   * - falling
     - 25
     - stores 0, X2n, DD2n, TN2n and the same nodes of G4 tip at every offset, X3p as well at 2 ns and
       EB2p and EB4p at 20 ns
     - stores 1, holds
   * - falling
     - 50
     - stores 0, X2n, DD2n and TN2n tip at every offset
     - stores 1, eight nodes tip at 2 and 5 ns and four at 20 ns
   * - falling
     - 100
     - stores 0, holds
     - stores 0, X2n, DD2n and TN2n tip at 20 ns
   * - falling
     - 110 to 170
     - stores 0, holds
     - stores 0, holds at 150
   * - falling
     - 374.7 (ss setup)
     - stores 0, holds
     - stores 0, holds

At fs the latest hit that tips the cell is on X2's p drain or on DD2, 20 ns before the enables close,
with D rising 130 ns before GATE falls. From 150 ns on nothing tips, and at the ss setup time every
hit holds with a least margin of 46.9 mV. At tt the tips stop between 100 and 150 ns. Where a run
without a strike stores the old value, a tip means that the hit let D in. So a hit inside the setup
window can tip this latch, as it can any latch, and at tt and fs the hardness claim holds when D meets
the setup and hold of the ss Liberty. The margin is smallest for a rising D at fs, whose last tip is
at 72% of the ss setup time. The probe was not run at sf, and there the ss Liberty's setup times and
pulse widths do not cover the cell, because a write of 0 is slowest at sf. With pins driven by INV_1 at
sf, a falling D that meets the ss setup is not written at all, a RESET_B pulse of the ss width does not
clear a 1, and a GATE pulse of the ss width stores no 0. One fs run takes 60 to 90 s of one core and a
tt run about 70 s.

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
that both pulses of a pair start at the strike time with opposite signs for an n and a p hit, that each
pulse carries the pair charge (1 pC, or the ``--charge`` given) while the single-node deck still carries
50 fC, that the pair deck is timed by the pair windows, and that it fails on a charge just outside 1 to
10000 fC, a charge that is not a number, ``--charge`` without ``--pairs``, a missing or unsettled pair
run, a reference that does not store its value and a storage node whose off diffusion is missing from
the netlist.

The setup probe's tests read a planted Liberty. They check the table's value at a grid point, between
points and below the first point against hand figures, that a rising D takes the rise table and a
falling D the fall table with the two in either order, and that slews and setup times just past their
limits fail (a slew above 0 and up to the last index point, a setup time of 1 ns to 10 us). A garbled
file, a time unit other than 1ns, a missing or doubled setup_falling group, a wrong related pin, a
ragged table and an index that does not rise all fail. The verdict is tested with a tip 1 ps inside the
setup time, at it and 1 ps past it, and with a lead that meets the setup time of a falling D but not
that of a rising one. It fails on a hit with D meeting setup that tips or does not resolve, on a run
without a strike there that misses the write or does not resolve, when nothing inside the window tips,
when no timing lies inside it and when every hit meeting setup is skipped. Hits are judged against
their run without a strike for every pairing of stored and final value, and a hit that settles 20 ns
either side of a quarter of the window is held or unresolved. The report takes the latest tip and the
least margin with its results in either order. Leads, offsets and setup times just past their limits,
a missing Liberty, an unknown node and a lead that is not a number stop the probe. One ngspice case
runs the schematic at fs, where a 1 written 50 ns before GATE falls is tipped by a hit on X2's p drain
20 ns before the close, and the probe passes with a setup time of 200 ns.

The fault ``dice_shared_enable`` plants the shared enable of the design review's R16 on the current
circuit. G4's enable NAND is removed, and G2's EB2, with a new complement E2, drives both halves of the
write gates and both cuts of X2 and X4. The bench finds it at tt in hold, where a hit on EB2 flips the
cell. A plainer sharing, in which EB2 only takes the place of EB4 and the pins still gate the nfet halves
and the pull-up cuts, is not flipped by any single 50 fC hit at any section. Only the held write at fs
finds it: with EB2 forced low for 9.5 ns, both X2 and X4 are written and the cell flips in hold1.

The fault ``dice_shared_data`` plants R21's failing case: X4 loses its data inverter and its write gate
takes DD2, so one inverter drives the data of X2 and X4. The bench finds it at fs 2 ns before the
enables close, where hits on DD2, X2, X4 and the series nodes TN2 and TN4 flip the cell, and the same
five flip at ff and sf. At tt the same copy has a hit on X4 that recovers too slowly for its window, and
at ss one that ends unsettled, and the bench stops on both, as it should.

Island check
------------

``unflipped_rows.hardening.islands`` reads a cell's GDS and finds its diffusion islands: diff shapes
that overlap or abut are merged, and shapes that meet only at a corner are joined too, so that a doubtful
contact counts as one island. Each island is n or p by the implant (nsdm or psdm) over it. The gates are the
poly over diff, found as the placement record's own check finds them, and the record is held to them
and to the schematic first: every gate is claimed by exactly one finger of a named device, and the gate
count equals the schematic's devices counted with their m. Every recorded finger is then put on the
island under its gate. A recorded island drawn as two, two recorded islands drawn as one, and an nfet on
a p island are all faults. A group may own several islands. A folded p island, for example, is two
strips with a row of poly contacts between them (at least 0.64 um apart), and the layout names each
strip on its own in the record. A recorded island split over two polygons stays a fault even when both
halves belong to one group, because each name in the record must be one polygon, and a cut in diffusion
that the generator drew as one island would otherwise pass.

The groups come from ``[groups]`` in cell.toml. Every device of the schematic must be in exactly one
group and every group must name devices of the schematic, and no island may hold devices of two
groups. A storage node belongs to the group of the devices whose drain or source it is, so X1 belongs
to G1, and a node that touches devices of two groups stops the check. For each sensitive pair of
``[strike.pairs]`` we take, for each node, every island of the node's struck kind (n while the node is
high) that holds its group's devices, and measure the least edge-to-edge distance over every island of
one node and every island of the other. A stack node such as SP2 lies on its group's islands, so it is
covered by its storage node's pairs. A pair closer than ``pair_spacing`` of the rule table's
``[hardening]`` fails the cell, and the report names the two nearest islands.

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

A failing cell exits with status 1 and prints each fault on stderr. On DLRTP_DICE it finds ten
islands, one group each, with G2 and G4 owning three each, and a least pair of 2.09 um (X1p-X3p, islands
P1 and P3); the cells document gives every pair. The fault ``dice_islands_merged`` joins G3's nfet strip
to G4's with diffusion, and the check fails it with "island N3+N4 holds devices of groups G3 and G4". The tests use RING4
(``tests/cases/islands``), four interlocked nodes in the groups, pairs and island order of DLRTP_DICE,
drawn in the tests with the project's cell builder. They cover the clean cell, merged and
bridged diffusion, a recorded island cut in two, pairs just inside and just outside the spacing, two
pairs at unequal distances listed in both orders, and each of the faults above. A folded case draws G4's
p island as two strips with one gate strip through both and a poly contact between them, and puts P2 in
the row of either strip, just inside and just outside the spacing, so the nearer strip is found in both
orders. The same fold recorded under one name fails, and so does a strip bridged to another group.
