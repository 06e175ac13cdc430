Cells
=====

Every cell sits on the 4.08 um row described in the template sheet. Pin names follow the kit. VPB and
VNB are the n-well and substrate terminals, which a logic cell never ties to its rails. TAP does that,
so the schematics carry VPB and VNB as ports of their own, as the kit's cells do.

Built cells
-----------

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - sites
     - ports (schematic order)
   * - INV_1
     - Y = !A
     - 3
     - A VGND VNB VPB VPWR Y
   * - TAP
     - n-well tied to VPWR, substrate tied to VGND
     - 1
     - VGND VPWR
   * - FILL_1
     - none
     - 1
     - VGND VNB VPB VPWR
   * - DLRTP_DICE
     - latch, Q = D while GATE is high, Q = 0 while RESET_B is low
     - 32
     - D GATE RESET_B VGND VNB VPB VPWR Q

INV_1 has one nfet_01v8_lvt (0.42/0.50) on an island just above VGND and one pfet_01v8_lvt (0.63/0.80)
on an island just above the n-well edge, the devices the trial chose (see the device document). Both
channels run along y, so the 0.80 um pfet gate costs height, of which the 12-track row has plenty,
instead of width. Each gate crosses its island from the left and joins a poly spine on the right, and A
is taken in on a poly contact between the two islands, under the pin in the third column. Y runs as one
li1 column in the first column between the two drains. Both pins are 0.85 um tall, so a router can reach
each of them from two met1 tracks.

Three sites is the least width these devices allow. With the channel along y, a row holds the pfet
island (0.63 um), the gate end cap on one side (0.13 um), and the poly spine beyond the island on the
other (0.075 um of spacing and 0.15 um of poly), with half of the poly spacing (0.105 um) kept from each
side of the cell, 1.195 um in all against 0.92 um for two sites. With the channel along x, the pfet
island alone is 1.33 um long. The cell is 5.63 um2, 1.5 times sky130_fd_sc_hd__inv_1 (3.75 um2), and
was 7.51 um2 (four sites) with both channels along x.

TAP carries a p+ tap just above VGND and an n+ tap just below VPWR, each with one contact and an li1
strap to its rail. Like every cell it has nsdm below the implant edge and psdm above it. Its p+ tap
sits in a psdm island inside the nsdm half and its n+ tap in an nsdm island inside the psdm half, each
island ending more than the implant spacing (0.38 um) from the edge. An island carried up to the edge
would meet the neighbouring cell's implant of the same kind at a single corner, which the kit's DRC
reports as a width and spacing error in every abutment. FILL_1 carries the rails, the n-well and the
implants of a logic cell and nothing else.

Characterisation
----------------

Every logic cell is characterised on the netlist that ``signoff extract`` writes, with the kit's
combined models, at each corner of ``signoff/library.toml`` that names a Liberty file: tt and ss, the
two corners of the specification, and ff, which hold checks need, all at 0.50 V and 25 C. One ngspice
session serves a cell at one corner and runs its whole table through ``alter`` and ``tran``, so the
models load once. Inputs are driven by straight rail-to-rail ramps and outputs carry a plain
capacitor. Delays are taken at 50% of the supply and transitions from 20% to 80%.

The tables hold for these ramps. An edge from one of the library's own cells has slower tails at
0.5 V, so delays and setup times with real edges come out longer than the tables give at the same
20-80% transition, and timing at 0.5 V needs margin for that. A chain of INV_1 runs slower than the sum
of its tables at tt, ss and ff, and at ss a rising D with pins driven by INV_1 needs a longer setup
than the ss table gives.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - delay and transition
     - 5 x 5 tables over input transition and output load; a multi-input arc keeps, at each point, the
       side state whose delay is longest
   * - slew index
     - each corner's own: five points evenly spaced on a log scale, from the preferred number at or under
       the fastest output transition of that corner (0.5 fF, behind a 0.1 ns input) to the next preferred
       number above 1.25 times its worst output transition (50 fF, behind a 10 ns input); the largest
       point is every pin's max_transition
   * - load index
     - 0.5, 1.5, 5, 15 and 50 fF; 50 fF is each output's max_capacitance. A DLRTP_DICE D pin is at most
       10.8 fF (at ff, in the DLRTP_DICE table below), so an output can drive four with 6.8 fF left for
       their wire
   * - pin capacitance
     - charge drawn from the input source over one edge, divided by the supply, at the smallest slew and
       load, for rising and falling inputs
   * - internal energy
     - energy from VPWR and VPB over the edge, less the standing current; on a rising output the load's
       C V\ :sup:`2` is taken out
   * - leakage
     - operating point in every input state with gmin at 1e-18 S, summed over every source

The characteriser fails rather than writing a table when an output does not settle, crosses a
threshold more than once, or reaches a transition beyond the slew index. The Verilog timing views
take their path delays from the typical corner's tables at the middle entry (third slew, third load).
Other temperatures are not characterised. Near 0.5 V these devices show temperature inversion, so a
cold corner is not necessarily faster.

Before the tables, a probe runs at every corner of the configuration, sf and fs included, and prints
its fastest and worst transitions and its worst delay. At ss nothing switches faster than 4.5 ns, so an
index shared with tt would waste its lower points there. The skewed sections sf and fs have no Liberty,
so signoff's logic check holds each vector for ``step_ns`` (2.5 us), above the slowest delay the probe
finds there and about twice DLRTP_DICE's slowest write (1184 ns at sf). The figures below are from the
characteriser's probe (``python -m unflipped_rows.characterise.run``) on 2026-12-20, on the three-site
INV_1, with the 50 fF top load.

.. list-table::
   :header-rows: 1

   * - corner
     - fastest transition at 0.5 fF (ns)
     - worst transition at 50 fF (ns)
     - worst delay at 50 fF (ns)
     - slew index and max_transition (ns)
   * - tt
     - 1.65
     - 72.3
     - 64.8
     - 1.5, 4.29, 12.2, 35, 100
   * - ss
     - 4.53
     - 262
     - 206
     - 4, 12.6, 40, 126, 400
   * - ff
     - 0.623
     - 34.1
     - 34.4
     - 0.6, 1.81, 5.48, 16.5, 50
   * - sf
     - 0.747
     - 719
     - 546
     - no Liberty
   * - fs
     - 0.488
     - 235
     - 196
     - no Liberty

The operating points run at a gmin of 1e-18 S, because at 1e-15 S every reverse-biased junction draws
about 0.5 fA more. That read the kit inverter's mean leakage at ss as 0.00235 pW, 12% over the
0.00210 pW found at both 1e-18 S and 1e-21 S (``unflipped_rows.characterise.compare`` on 2026-12-20,
run once with each gmin). INV_1 leaks far more, so in the same runs its mean leakage at ss moved by
only 0.1% (0.1628 pW against 0.1626 pW).

Leakage and energy are also compared with a second simulation in the tests. The leakage of each input
state of an inverter made of the kit inverter's devices (nfet_01v8 and pfet_01v8_hvt) is taken at ss and
must lie within 1% of a separate operating point of the same netlist at a gmin of 1e-21 S. That
inverter leaks 5 to 9 fW at ss, so the 0.25 fW that a gmin of 1e-15 S adds to each state fails the test.
The rise energy at 25 fF is compared with the load's C V\ :sup:`2` plus an own capacitance that must
come out between 0 and 5 fF.

DLRTP_DICE has two such checks at tt, each run by the characteriser for one point only. The setup of a
rising D at the smallest slews and 1.5 fF must lie within the bisection's last step, plus 1 ns, plus
its guard band, of a separate deck (``tests/cases/latch/setup_sweep.spice``), which moves D in 1 ns steps
before GATE falls and takes the least offset that passes the same rule (56.7 ns against 51 ns on the
cell as drawn on 2026-12-20). The internal energy of D to Q rising at the smallest slew and load must lie
between 0.6 and 1.45 times the charge that VPWR puts into linear capacitors as the nets of the write path
and storage move, times the supply (3.49 fJ against 4.38 fJ, a ratio of 0.79). Those capacitors are the
extracted wiring, W L Cox of every gate with the kit's oxide (toxe 4.148 nm for nfet_01v8_lvt and
4.23 nm for pfet_01v8_lvt) and the junctions at zero bias. The band is narrower than a factor of two
each side of that ratio, so a doubled or halved energy fails it.

Every functional model, and so every timing view, declares VPWR, VGND, VPB and VNB as inout ports at
the head of its port list when the macro ``USE_POWER_PINS`` is defined, as the kit's models do. Without
the macro the port list is the plain one that signoff reads. With it, the routed block's powered netlist
compiles against the views, and a cell's outputs are x unless VPWR is 1 and VGND is 0 (the ``powered``
wire in INV_1, which later cells use the same way for their outputs and state). TAP has all four ports
in Verilog even though its schematic and LEF have only the rails, as the kit's tap cell does, so VPB and
VNB are left open in the powered netlist. The view writer refuses a model that lacks any of its supply
ports under the macro, declares them without it, or declares VPB or VNB on a cell that ties its own wells.

The kit's sky130_fd_sc_hd__inv_1 was extracted and characterised the same way, at an input slew of
22.4 ns and a load of 4 fF, for the document "INV_1 beside the kit's inverter" (``make compare``). At tt
and 0.50 V INV_1 is about 55 times faster on a rising output and seven times faster on a falling one. It
is 1.5 times the area, and it leaks about 430 times more, because every device is lvt.

DLRTP_DICE
----------

DLRTP_DICE is a D latch with an active-low reset: Q follows D while GATE is high, holds while GATE is
low, and goes to 0 while RESET_B is low, whatever GATE does. It is a row cell like INV_1: 32 sites wide,
placed between taps, with no well ties of its own. It passes every drawn and model check of the library
run, and its function, mismatch and strike rows run on its extraction.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - D
     - input
     - data, stored while GATE is high
   * - GATE
     - input (USE CLOCK)
     - transparent while high
   * - RESET_B
     - input
     - clears the latch while low
   * - Q
     - output
     - the stored value, buffered from X2
   * - VPWR, VGND
     - supply
     - rails
   * - VPB, VNB
     - well and substrate
     - tied to the rails by TAP

The state sits on four nodes in the dual interlocked arrangement of Calin, Nicolaidis and Velasco
("Upset hardened memory design for submicron CMOS technology"). X1 and X3 hold Q, X2 and X4 hold its
complement. Each node Xi is pulled up by a pfet gated by the node before it and pulled down by an nfet
gated by the node after it (X1 by X4 and X2, X2 by X1 and X3, and so on), so a single disturbed node
is driven back by its two neighbours. Q is an inverter on X2, so the output load never sits on the loop.

Only X2 and X4 are written. X4 gates X1's pfet and X2 gates X1's nfet, so writing X2 and X4 turns X1's
pull-up off and its pull-down on together, and X3 likewise, and the plain nodes X1 and X3 follow without a
fight. Each written node has its own copy of the control and data logic, made from the pins alone:

* a NAND2 of GATE and RESET_B, whose output EB is low only while the latch is written;
* an inverter of D, giving DD;
* a write gate from DD to the node, two nfets in series gated by the GATE and RESET_B pins and one pfet
  gated by EB, so it conducts only while GATE and RESET_B are high;
* the storage pull-up, in series with a pfet gated by the GATE pin, and the storage pull-down, in series
  with nfets gated by EB and by the RESET_B pin, so the feedback is cut while the node is written, and
  the pull-down also while it is reset;
* a reset pfet from VPWR gated by the RESET_B pin.

Writes are not ratioed, because nothing opposes the write gate while it drives. While RESET_B is low the
write gates are shut and the pull-downs cut, so the reset pfets take X2 and X4 to 1 unopposed, and X1
and X3 follow to 0. The pull-up stays in place during a reset, because it can only help. When RESET_B
rises with GATE low, EB stays high and the write gates stay shut, so D cannot reach the nodes.

A hit on a node can act on more than that node, so every internal node is listed with the storage nodes
it writes, resets or cuts. None reaches more than one.

.. list-table::
   :header-rows: 1

   * - internal node
     - what it drives
     - storage node it reaches
   * - X1, X3
     - storage gates of the interlock
     - itself; a hit disturbs the nodes it gates, which the interlock restores
   * - X2, X4
     - storage gates of the interlock, and X2 the output inverter
     - itself, as for X1
   * - EB2
     - the pfet half of X2's write gate and the top of X2's pull-down stack
     - X2
   * - EN2
     - the middle of G2's NAND, which sets EB2
     - X2, through EB2
   * - DD2
     - the input of X2's write gate
     - X2
   * - TN2
     - the middle of the nfet half of X2's write gate
     - X2
   * - SP2, SNB2, SNA2
     - the nodes of X2's pull-up and pull-down stacks
     - X2
   * - EB4, EN4, DD4, TN4, SP4, SNB4, SNA4
     - the same for X4
     - X4

GATE and RESET_B gate the nfet halves of both write gates, the GATE pin the pull-up cuts, the RESET_B
pin the pull-down cuts and the reset pfets, so a hit on any internal control node can open only the
pfet half of one write gate and cut only the pull-down of one node. A hit on the D, GATE or RESET_B
driver outside the cell is an input transient that any latch captures.

.. list-table::
   :header-rows: 1

   * - group
     - node
     - devices
   * - G1
     - X1 (Q)
     - XSP1 XSN1 (storage)
   * - G2
     - X2 (!Q)
     - XEPG2 XEPR2 XENG2 XENR2 (enable NAND), XDP2 XDN2 (D inverter), XTNG2 XTNR2 XTP2 (write gate),
       XSP2 XCP2 XCNE2 XCNR2 XSN2 (storage and cuts), XRS2 (reset pfet), XQP XQN (output inverter)
   * - G3
     - X3 (Q)
     - XSP3 XSN3 (storage)
   * - G4
     - X4 (!Q)
     - as G2 with suffix 4, and no output inverter

There are 36 devices: nfet_01v8_lvt 0.42/0.35 and pfet_01v8_lvt 0.42/0.80, which the storage-device bench
chose (see the device document), 17 in G2, 15 in G4 and two each in G1 and G3. The output pfet XQP is drawn
as two fingers, so that Q drives the library's 50 fF load within the slew index as INV_1 does. With one
finger Q's rise at ss reached 603 ns against the index's 400 ns. cell.toml declares each device's group,
the storage levels, each written node's enable, the sensitive pairs and every internal node with its
role, and the strike bench and the island check read those lists from there.

The first DLRTP_DICE wrote and reset all four nodes and needed 74 devices, with inverters of GATE and
RESET_B in every group. It was 108 sites wide and could not sit between taps.

Layout
~~~~~~

DLRTP_DICE is 32 sites wide (14.72 um), 60.06 um\ :sup:`2`, 3.7 times sky130_fd_sc_hd__dlrtp_1
(16.27 um\ :sup:`2`) and 0.30 times the first DLRTP_DICE (202.7 um\ :sup:`2`). Every gate's channel runs
along x. The n side holds one row of strips. The p side holds two, with a row of poly contacts between
them, so G2's and G4's pfets fold into two strips each. Along x every row runs G2, G1, G3, G4, so G1 and
G3, which each drive a gate of G2 and of G4, sit between them, and the 2 um between G1 and G3 also keeps
G2 from G4. G1's and G3's nfets stand upright, with their channels along y and their gate contacts in
the gap between them, and their pfets lie in the upper p row, well away from every n strip.

.. image:: pictures/DLRTP_DICE.svg
   :width: 100%

.. list-table::
   :header-rows: 1

   * - island
     - group
     - gates
     - x (um)
   * - N2, P2L, P2U
     - G2
     - 9, 5, 4
     - 0.14 to 5.78, 0.14 to 5.79, 0.14 to 4.64
   * - N1, P1
     - G1
     - 1, 1
     - 6.19 to 6.61, 4.99 to 6.32
   * - N3, P3
     - G3
     - 1, 1
     - 8.75 to 9.17, 8.40 to 9.73
   * - N4, P4L, P4U
     - G4
     - 8, 3, 4
     - 9.58 to 14.59, 8.98 to 12.47, 10.09 to 14.59

Each group's devices lie on diffusion of its own. A sensitive pair is the drain of one node's off device
and the drain of another's that flip the cell when struck together (see the hardening document). The
island check measures each pair over every polygon of the two groups, in the islands phase of
``make check``, against the rule table's least spacing of 2 um. The distances below are from its report
on the cell drawn on 2026-12-20 (``make islands``). The upper p strips lie at least 2.2 um above the n
strips, so pairs across those rows are met by height. G1's and G3's strips sit as far apart as the width
allows.

.. list-table::
   :header-rows: 1

   * - pair
     - state
     - islands
     - distance (um)
   * - X1n-X3n
     - Q = 1
     - N1, N3
     - 2.14
   * - X1n-X4p
     - Q = 1
     - N1, P4L
     - 2.58
   * - X3n-X2p
     - Q = 1
     - N3, P2L
     - 3.13
   * - X2p-X4p
     - Q = 1
     - P2L, P4L
     - 3.20
   * - X2n-X4n
     - Q = 0
     - N2, N4
     - 3.80
   * - X2n-X1p
     - Q = 0
     - N2, P1
     - 2.69
   * - X4n-X3p
     - Q = 0
     - N4, P3
     - 2.69
   * - X1p-X3p
     - Q = 0
     - P1, P3
     - 2.09

The width is set twice over. The upper p row needs P2U, P1, the 2 um gap, P3 and P4U (14.34 um with their
spacing and the side margins), and the n row needs N2, N1, the gap, N3 and N4 (14.30 um). At 31 sites
(14.26 um) the generator stops with "the strips reach 14.335 um". Two levers of the plan were weighed
against that. Standard-Vt storage pull-ups (pfet_01v8 0.42/0.15 with an lvtn cut-out) would shorten the
upper row by up to 3.9 um, but the n row alone still needs 32 sites, so they would buy nothing and would
add a second threshold to the p strips. Moving the well and implant edge up to 2.02 um would let the n
row fold too, which is the lever for a narrower cell and for DFRTP_DICE if two latches do not fit in 59
sites. It changes every cell, so it is left for that step.

RESET_B reaches its ten gates through a poly bus that runs the width of the cell between the row of n
gate contacts and the row of lower p gate contacts, so its gates need no contacts of their own and its
pfets sit in the lower p strips. Every other gate has a poly contact on the side of its strip that faces
the middle of the cell, and an n gate contact moves 0.025 um along the strip, away from a neighbouring
signal contact, so that contact can rise in li1. D, RESET_B and GATE stand in the 2 um gap between G1
and G3, where no strip and no gate contact lies, and Q stands at the left end beside its contacts. Each
pin is an li1 column 0.85 um tall on the site grid, and the cell keeps met1 and met2 clear above its
middle for the block's router.

``unflipped_rows.layout.route`` routes the nets by negotiated congestion on li1 columns and tracks (one
over each row of contacts, one over each row of gate contacts, one between the rows where room allows,
and the VPWR rail for the lower p strips' supply contacts). When the rounds leave conflicts, it takes
the round with the fewest again and reroutes each net still in conflict with every other net's resources
barred. The nets part after 16 rounds.

The cell uses met2, for this reason. Without the second output finger it routed on li1 and met1 alone,
after more than a hundred rounds and only at some placements of the lower p strips, but the extra gate
and contact in the lower p strip took the last way through: li1 cannot rise between the n gate contacts,
0.56 to 0.63 um apart, so every n contact climbs in met1 and the tracks over the rows of contacts fill.
met2 is priced at ten times met1 across the rows and thirty times along them, so the router takes it
only where li1 and met1 leave no way through. It uses short jumps across the rows for D, X2, X3 and a
lower p strip's VPWR contact, and for X1 a 2 um piece along a track between two short jumps, with a via1
pad at each end, 1.6 um\ :sup:`2` of met2 in all. The met2 keeps clear of the rails, where the block's
power grid drops its via stacks, and of the pins' access points. The LEF gives each pin its net's li1
and met1, and every other li1, met1 and met2 shape as an obstruction, D's met2 jump included, so no pin
carries met2. The first routed block drawn with D's jump in its pin put a via of its own beside the
cell's, and failed DRC there. The whole cell builds in about 3 s.

Function
~~~~~~~~

The function bench (``benches/dice_function.sp``) runs eleven phases in one transient: resets with
GATE low and with GATE high and D = 1, writes of 1 and 0, holds of 11 us with D opposite, and a release
of RESET_B with GATE low and D = 1. Each write or reset gets 3 us, more than three times the slowest
settling seen. At the end of every phase Q and X1 to X4 must lie within 10% of their rails. The rows
hold the failures to 0 and the least margin inside the band to 25 mV, at all five sections, and again
in 30 mismatch samples at tt and at fs, the section with the least margin. The table is from the bench
run by hand on the extracted netlist of the cell as drawn on 2026-12-20, with each section's model
library and ``.param vdd=0.5`` put in front of the deck as signoff does.

.. list-table::
   :header-rows: 1

   * - section
     - failures
     - least margin (mV)
     - write 1 (ns)
     - write 0 (ns)
     - reset, GATE low (ns)
   * - tt
     - 0
     - 49.98
     - 109
     - 122
     - 63.8
   * - ss
     - 0
     - 49.93
     - 339
     - 523
     - 279
   * - ff
     - 0
     - 49.89
     - 45.4
     - 48.6
     - 26.5
   * - sf
     - 0
     - 49.84
     - 342
     - 1184
     - 628
   * - fs
     - 0
     - 45.20
     - 309
     - 184
     - 82.4

Under mismatch every one of the 30 samples passes at tt and at fs, in the spec group of the library run
on the same extraction. The least margin over the 60 samples is 39.06 mV, at fs (sample 14). The
slowest settling, a write of 0 at sf, is 2.5 times shorter than the 3 us that each phase gives it.

Characterisation of DLRTP_DICE
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

DLRTP_DICE goes through the latch part of the characteriser (``unflipped_rows.characterise.latch``), in
one ngspice session per corner on the netlist that ``signoff extract`` writes. The session first
measures the cell's own time unit at the largest load and slew (the slower of D to Q and GATE to Q, plus
Q's transition: 290 ns at tt, 1247 ns at ss, 116 ns at ff), and every later run is laid out in that
unit.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - D to Q, GATE to Q, RESET_B to Q
     - 5 x 5 tables over the library's slew and load indexes, with internal energy as for INV_1. D to Q
       runs with the latch transparent, GATE to Q opens a closed latch on the other value of D,
       RESET_B falling clears a stored 1 with GATE low, and RESET_B rising releases a cleared latch with
       GATE high and D = 1
   * - setup and hold of D (rise and fall) against GATE falling; recovery and removal of RESET_B rising
       against GATE falling
     - 3 x 3 tables over the clock and data slews (first, middle and last of the slew index). Each is a
       bisection in the session's control language: the passing and the failing end are simulated
       first and must pass and fail, then eight halvings follow. A run passes when Q lies within 10% of
       the rail it should hold two and five units after the event, and the value is the last passing
       run moved a tenth of itself to the safe side, because a run just past the boundary can leave the
       latch balanced for several units before it resolves
   * - pulse width of GATE high and of RESET_B low
     - the same bisection, one value for each slew: a GATE pulse must store a D opposite to Q, searched
       once for each value of D with the longer width kept, and a RESET_B pulse must clear a stored 1
   * - pin capacitance
     - charge over one edge divided by the supply, at the smallest slew and load: D from D to Q, GATE
       and RESET_B from an edge that does not move Q
   * - leakage
     - every state the latch can hold (ten: D, GATE and RESET_B with Q), each set by a transient and
       read 2 ms later, once the floating stack nodes have settled, at a gmin of 1e-18 S

The figures below are from the characteriser's runs on 2026-12-21 (the characterisation phase of
``make check``, which runs the same commands as ``make liberty``) on the cell as drawn. Delays and
energies are at the middle of the tables (third slew and third load, 5 fF), constraints at the smallest
slews, and pin capacitances are the larger of the rising and falling edge.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - D to Q rise / fall (ns)
     - 90.1 / 104
     - 288 / 518
     - 31.4 / 37.1
   * - GATE to Q rise / fall (ns)
     - 89.3 / 114
     - 273 / 505
     - 32.1 / 42.2
   * - RESET_B to Q rise / fall (ns)
     - 84.7 / 57.7
     - 260 / 275
     - 30.6 / 21.6
   * - setup of D rise / fall (ns)
     - 57.6 / 65.1
     - 181 / 374
     - 23.1 / 23.1
   * - hold of D rise / fall (ns)
     - -44.0 / -47.1
     - -122 / -240
     - -16.5 / -16.5
   * - recovery / removal of RESET_B (ns)
     - 57.6 / -41.0
     - 165 / -108
     - 23.1 / -16.5
   * - pulse width, GATE high / RESET_B low (ns)
     - 78.9 / 31.9
     - 355 / 177
     - 28.7 / 12.1
   * - energy of a write through GATE, Q rise + fall (fJ)
     - 7.88
     - 7.88
     - 8.02
   * - pin capacitance D / GATE / RESET_B (fF)
     - 10.3 / 12.9 / 11.4
     - 10.0 / 12.5 / 10.9
     - 10.8 / 14.0 / 12.5
   * - mean leakage over the ten states (pW)
     - 16.1
     - 0.631
     - 393
   * - session time (s)
     - 70
     - 70
     - 71

GATE drives two NAND inputs, two write-gate nfets and two pull-up cuts, and stays under 15 fF at every
corner, so one INV_1 can drive the GATE pins of a master and slave pair within its 50 fF. The first
DLRTP_DICE, with twenty devices on GATE, had 47.7 fF there, and 23.4 fF on D, 44.0 fF on RESET_B and
73.2 pW of leakage at tt. The setup and energy cross-checks are described with INV_1's above. A deck
of its own writes each value of D with one GATE pulse of the Liberty's min_pulse_width at the middle
slew, at tt, ss and ff, and Q must stay within 10% of its rail from five to eight units after the pulse.

Beside the kit's latch
~~~~~~~~~~~~~~~~~~~~~~

The kit's sky130_fd_sc_hd__dlrtp_1 has the same pins and function, so it was extracted and run through the
same latch characteriser as DLRTP_DICE, at one slew and one load. The kit's 1.8 V devices run far below
threshold at 0.5 V. In the run of ``make compare-latch`` on 2026-12-20, DLRTP_DICE was 40 to 59 times
faster from D or GATE to Q at tt and 63 to 208 times faster at ss. It needs 3.7 times the area and 1.8
times the energy per write, and it leaks 790 times more at tt and 130 times more at ss, because its 36
devices are all lvt against the kit's 20 standard and hvt devices. DLRTP_1, the library's own plain
latch, is not built yet, and the comparison beside it stands in the pending list.

A latch's leakage is read in a transient, because a closed latch has two operating points. Each state is
written, held for 200 ms and read at the end of the hold, at the operating points' gmin of 1e-18 S. The
library's own characterisation holds DLRTP_DICE 2 ms, by which its figure has settled. The hold is that
long because a node that the inputs cut off settles on leakage currents alone.

.. include:: dlrtp_dice_beside_kit.rst

Planned cells
-------------

The cells below are not built yet and stand in the pending list. The rules here are part of their
design from the start.

DFRTP_DICE is a rising-edge flip-flop of two DICE latches. While CLK is high the slave is transparent,
and a slave fed from one buffered master node would copy a struck master node and keep it if CLK fell
during the master's recovery (about 240 ns at ss). Each slave node is therefore driven from its own
master node through a separate driver, and the immunity benches strike each master node shortly before
CLK falls.

DLRTP_TS3 has the same function, built from a NAND2 for reset and an enabled inverter that selects sample
or hold. Each storage device is a stack of three transistors on three islands placed in a right
triangle. A stack's outer drain is part of the storage node, so one hit there acts as on a plain latch.
The ion-track screen therefore counts each outer drain as a group of one volume, beside the chords
through all three islands of the stack.

DLRTP_1 is the same latch with single transistors, kept as the reference for every hardening figure.
It has the same pins and function as the hardened latches, so its Liberty marks it dont_use. The routed
block instantiates the three voted DLRTP_TS3 copies as kept instances, and the block's tests check that
every hardened instance keeps its cell type and that each MAJ3_1 input comes from its own DLRTP_TS3.
