Hardening
=========

This document covers what has been measured of the storage cells' resistance to charge from an ion.
So far that is the strike bench of DLRTP_DICE on its schematic, with single nodes and with pairs of
storage nodes. The critical-charge search, the channel strikes of DLRTP_TS3 and the ion-track screen
are not built yet and stand in signoff/pending.

Strike bench
------------

``unflipped_rows.hardening.strike`` hits every internal node of a latch, one at a time, with 50 fC and
checks that the latch keeps its state. signoff runs it as the bench ``dice_strike`` at every corner, on
the netlist it hands over (the schematic until the layout exists). It can also be run by hand::

    .venv/bin/python -m unflipped_rows.hardening.strike DLRTP_DICE --corner ss_025C_0v50 \
        --netlist cells/DLRTP_DICE/DLRTP_DICE.spice

The charge arrives as a double exponential with a 5 ps rise and a 50 ps fall, written as a PWL whose
43 corners are breakpoints, so ngspice takes fine steps only during the pulse. We use the junction
model of the plan: the current leaves the node when it is struck on an n-diffusion and enters it on a
p-diffusion. Every internal net is struck once for each kind of diffusion it has, as read from the
netlist, so X1 is struck both ways and the node between two series pfets only upwards. The node list
in cell.toml must equal the netlist's internal nets, or the bench stops.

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

The write time and the closing delay (from GATE's 50% point to the last of EN, ENB, CUT and CUTB
crossing 50%) are measured at the start of the same ngspice session, and the closing-edge stimulus is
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
     - 1
   * - ss
     - 2
   * - ff
     - 0.5
   * - sf
     - 4
   * - fs
     - 2

At fs the bench also holds one storage node's write controls (EN and CUT high, ENB and CUTB low) at
their write levels, with D opposite, for twice the longest recovery of any struck control node in hold.
The controls are forced through switches of 1 kOhm to the rails. This repeats, for each of the four
nodes and both states, what a long hit on a control node would do.

The bench prints the number of flips, the least margin inside the 10% band at the end of any case, the
longest recovery, the longest recovery of a struck control node, and the write and closing times. The
spec rows hold the flips to 0 at all five sections and the held-write flips to 0 at fs.

Results
-------

The figures are from ``signoff run signoff/library.toml --only spec`` on 2026-12-20, on the schematic
of DLRTP_DICE (98 devices, 46 internal nodes, 608 cases a section).

.. list-table::
   :header-rows: 1

   * - section
     - cases run
     - skipped
     - flips
     - least margin (mV)
     - longest recovery (ns)
     - control recovery (ns)
     - write 1 / 0 (ns)
     - closing delay (ns)
   * - tt
     - 284
     - 324
     - 0
     - 49.98
     - 54
     - 26
     - 24.5 / 23.7
     - 20.5
   * - ss
     - 292
     - 316
     - 0
     - 49.98
     - 234
     - 102
     - 67.5 / 84.9
     - 67.1
   * - ff
     - 276
     - 332
     - 0
     - 49.87
     - 38
     - 13
     - 14.4 / 12.4
     - 10.0
   * - sf
     - 296
     - 312
     - 0
     - 49.97
     - 509
     - 241
     - 145 / 227
     - 128
   * - fs
     - 284
     - 324
     - 0
     - 46.72
     - 168
     - 37
     - 84.3 / 57.3
     - 15.7

No strike flips the cell at any section. The slowest recovery is at sf (509 ns, an eighth of its
window). At fs the held write lasts 75 ns, twice the 37 ns control recovery, and no node flips.

The held write was also probed for longer, with ``--held`` at fs: the cell holds a forced node for
300 ns in every case and flips when X1 is held at 0 for 600 ns (runs of 2026-12-20). A node forced
to the wrong level is held against only dynamically, as the design review found, so the margin at
fs is about eight times the longest control recovery. Run by hand on 2026-12-20 with three sections at
once, one section's bench took 183 s (tt) to 197 s (sf) of wall time, on one core each.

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

On the schematic, exactly the eight listed pairs flip at tt and at ss:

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
waveform, a reference that does not store its value and a case that recovers too slowly.

The pair mode's tests check that it builds six pairs per state with each node on its off diffusion,
that both pulses of a pair start at the strike time with opposite signs for an n and a p hit, and that
it fails on a missing or unsettled pair run, a reference that does not store its value and a storage
node whose off diffusion is missing from the netlist.

The fault ``dice_shared_enable`` gives all four nodes one set of write controls, the failing case of
the design review's R16. The bench finds it at tt in hold: a hit on ENB1 flips the cell in both
states.

We also tried R21's failing case on the current circuit: a copy of the schematic in which X4's data
inverter was removed and its write gate fed from DD2, so one inverter drives X2 and X4. In the closing
edge scenarios at 2 and 10 ns, at tt, ss and fs, no strike flipped that copy. A hit on X2 at tt 10 ns
before closing took about 300 ns to recover, which the bench reports as too slow for its window. The
separate data drivers therefore stay, but no fault entry can show R21 on this circuit at 50 fC.
