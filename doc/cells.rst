Cells
=====

Every cell sits on the 4.08 um row described in the template sheet. Pin names follow the kit. VPB and
VNB are the n-well and substrate terminals, which a logic cell never ties to its rails. TAP does that,
so the schematics carry VPB and VNB as ports of their own, as the kit's cells do. DLRTP_DICE is the
exception, because it is too wide to rely on TAP and ties its wells itself.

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
     - 108
     - D GATE RESET_B VGND VPWR Q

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
     - 0.5, 1.5, 5, 15 and 50 fF; 50 fF is each output's max_capacitance. A DLRTP_DICE D pin alone is
       23 fF, so an output must drive one with its wire and more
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
so signoff's logic check holds each vector for ``step_ns`` (1.5 us), above the slowest delay the probe
finds there and above DLRTP_DICE's slowest write (839 ns at sf). The figures below are from the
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
before GATE falls and takes the least offset that passes the same rule (59.7 ns against 56 ns in the
test run of 2026-12-20). The internal energy of D
to Q rising at the smallest slew and load must lie between 0.6 and 1.6 times the charge that VPWR puts
into linear capacitors as the nets of the write path and storage move, times the supply (11.6 fJ
against 11.1 fJ). Those capacitors are the extracted wiring, W L Cox of every gate with the kit's oxide
(toxe 4.148 nm for nfet_01v8_lvt and 4.23 nm for pfet_01v8_lvt) and the junctions at zero bias.

Every functional model, and so every timing view, declares VPWR, VGND, VPB and VNB as inout ports at
the head of its port list when the macro ``USE_POWER_PINS`` is defined, as the kit's models do. A cell
that ties its own wells (DLRTP_DICE) has no VPB or VNB in its schematic or LEF, so its model declares
VPWR and VGND alone. Without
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
low, and goes to 0 while RESET_B is low, whatever GATE does. It passes every drawn and model check of
the library run, and its function and strike rows run on its extraction.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - D
     - input
     - data, stored while GATE is high
   * - GATE
     - input
     - transparent while high
   * - RESET_B
     - input
     - clears the latch while low
   * - Q
     - output
     - the stored value, buffered from X2
   * - VPWR, VGND
     - supply
     - rails, which the cell's own taps also tie to the n-well and the substrate

The state sits on four nodes in the dual interlocked arrangement of Calin, Nicolaidis and Velasco
("Upset hardened memory design for submicron CMOS technology"). X1 and X3 hold Q, X2 and X4 hold its
complement. Each node Xi is pulled up by a pfet gated by the node before it and pulled down by an nfet
gated by the node after it (X1 by X4 and X2, X2 by X1 and X3, and so on), so a single disturbed node
is driven back by its two neighbours. Q is an inverter on X2, so the output load never sits on the loop.

Each node belongs to a group of its own, G1 for X1 to G4 for X4, and every group carries its own copy
of the control and data logic, made from the pins alone:

* inverters of GATE and RESET_B, giving GB and RST;
* a data driver, a buffer of D for X1 and X3 and an inverter of D for X2 and X4, giving DD;
* a write gate from DD to Xi, two nfets in series gated by GATE and RESET_B and two pfets in series
  gated by GB and RST, so it conducts only while GATE is high and RESET_B is high;
* the storage pfet and nfet, the pfet in series with pfets gated by RST and GATE and the nfet with nfets
  gated by GB and RESET_B, so the feedback is cut while the node is written or reset;
* a reset device, an nfet to VGND gated by RST on X1 and X3 and a pfet to VPWR gated by RESET_B on X2
  and X4.

The pins gate half of every write path and half of every cut directly. An internal node of a group
(GB or RST) can therefore open only the pfet half of its own node's write gate, and a hit on it acts
like a weak, ratioed write into one node, which the other three restore. While RESET_B is low the write
gates are shut and the feedback is cut, so the reset devices act alone. A write is not ratioed either,
because nothing opposes the write gate while it drives. When RESET_B rises with GATE low, the write gates
stay shut and the feedback returns within a gate delay, so D cannot reach the nodes.

The circuit went through two earlier versions. The first reset the cell by writing the reset levels
through the write gates, with one enable per group doing both jobs. It passed at all five sections, but
under mismatch at fs 11 of 30 samples stored a 1 when RESET_B rose with GATE low and D high, because the
data left its reset level no later than the write gate closed. The second added separate reset devices
and per-group NAND and NOR gates for the enables and cuts (98 devices). The third, the current one, drives the
series devices from the pins and needs 74 devices. Ten of them are drawn as two fingers (``m=2``) so
that each group's nfets, and each group's pfets, form a single diffusion strip: with them, every island's
nets have at most two odd-degree nodes, so one Euler path through the island exists.

.. list-table::
   :header-rows: 1

   * - group
     - node
     - devices
   * - G1
     - X1 (Q)
     - XGP1 XGN1 (GB), XRP1 XRN1 (RST), XIP1 XIN1 XDP1 XDN1 (D buffer), XTNA1 XTNB1 XTPA1 XTPB1 (write
       gate), XSP1 XCPR1 XCPG1 XCNG1 XCNR1 XSN1 (storage), XRS1 (reset nfet)
   * - G2
     - X2 (!Q)
     - as G1 with suffix 2, but XDP2 XDN2 (D inverter) and XRS2 (reset pfet), and XQP XQN (output
       inverter)
   * - G3
     - X3 (Q)
     - as G1, with suffix 3
   * - G4
     - X4 (!Q)
     - as G2, with suffix 4 and no output inverter

Every device is nfet_01v8_lvt 0.42/0.50 or pfet_01v8_lvt 0.63/0.80: 74 devices, 19 in each of G1 to G3
and 17 in G4, of which XGN1, XRN1, XGP1, XGN2, XGP2, XRS2, XGN3, XRN3, XGP3 and XGP4 have two fingers.
cell.toml declares each device's group, the storage levels, each node's write control, the sensitive
pairs and every internal node with its role, and the strike bench and the island check read those lists
from there.

Layout
~~~~~~

DLRTP_DICE is 108 sites wide (49.68 um), 202.7 um\ :sup:`2`, 12.5 times sky130_fd_sc_hd__dlrtp_1
(16.3 um\ :sup:`2`). Each group's nfets form one strip along the bottom of the row and its pfets one strip
along the top, in Euler order, with shared diffusion and no contact at every series node. Along x the n
strips run G1 G2 G3 G4 and the p strips G2 G3 G4 G1, so each group's two strips sit in different columns
and G1's lie at the two ends of the cell.

.. list-table::
   :header-rows: 1

   * - island
     - group
     - gates
     - x (um)
   * - N1, P1
     - G1
     - 12, 10
     - 2.07 to 11.47, 38.71 to 49.55
   * - N2, P2
     - G2
     - 10, 12
     - 12.19 to 20.03, 2.07 to 15.07
   * - N3, P3
     - G3
     - 12, 10
     - 22.53 to 31.93, 15.79 to 26.63
   * - N4, P4
     - G4
     - 8, 10
     - 34.43 to 40.71, 27.15 to 37.99

The width is set by the p strips, 45.5 um of 0.8 um gates, and the n strips, 32.9 um in all, are spread
over the same width with 2.5 um between them. That costs no area and moves the closest sensitive pair from
4.7 um (strips 0.6 um apart) to 7.9 um. The island check measures every pair on the drawn cell in the
islands phase of ``make``, against a least spacing of 2 um in the rule table. The distances below are
from its report in the ``make check`` run of 2026-12-20.

.. list-table::
   :header-rows: 1

   * - pair
     - state
     - islands
     - distance (um)
   * - X1n-X3n
     - Q = 1
     - N1, N3
     - 11.06
   * - X1n-X4p
     - Q = 1
     - N1, P4
     - 15.87
   * - X3n-X2p
     - Q = 1
     - N3, P2
     - 7.86
   * - X2p-X4p
     - Q = 1
     - P2, P4
     - 12.08
   * - X2n-X4n
     - Q = 0
     - N2, N4
     - 14.40
   * - X2n-X1p
     - Q = 0
     - N2, P1
     - 18.84
   * - X4n-X3p
     - Q = 0
     - N4, P3
     - 8.19
   * - X1p-X3p
     - Q = 0
     - P1, P3
     - 12.08

The cell is more than twice the reach of a tap (15 um), so it ties its own wells. A p+ tap sits after N1
and after N4, and an n+ tap after P2 and after P4, each in an implant island cut from the template's
implant with an li1 strap to its rail. Every diffusion of the cell is then within 15 um of a tie of its
own well, and the schematic has no VNB and VPB ports: the bodies are VGND and VPWR, as in TAP. Its
Verilog model declares VPWR and VGND alone under ``USE_POWER_PINS``.

Every gate has a poly contact on the side of its strip that faces the other row. About 14 nets cross the
boundary between two columns (the pins, G1's nets across the whole cell, and the X nets), against 10
met1 tracks, so the cell routes on met2 as well. ``unflipped_rows.layout.route`` lays a grid of li1
columns (one per contact and gate, with more in wide gaps) and met1 and met2 tracks at the pin pitch, and
routes every net by negotiated congestion: each round routes every net
again, with a price on every grid resource that rises with the other nets that use a resource too close
to it, until no two nets conflict. Every resource carries the boxes it draws, so the spacing it
negotiates is the kit's. Pads on one wire that would leave a notch closer than the spacing are bridged.
The router converges in under 20 rounds and the whole cell builds in about 10 s. met2 keeps 0.38 um
clear of the rails, because the block's power grid drops its via stacks onto the rails where a strap
crosses them, and a first route with met2 over the rails shorted there in the routed block. The pins D, GATE,
RESET_B and Q are li1 columns in the first four sites, with no diffusion beneath them. The LEF gives each
pin all of its net's li1, met1 and met2, and every other li1, met1 and met2 shape as an obstruction.

Function
~~~~~~~~

The function bench (``benches/dice_function.sp``) runs eleven phases in one transient: resets with
GATE low and with GATE high and D = 1, writes of 1 and 0, holds of 11 us with D opposite, and a release
of RESET_B with GATE low and D = 1. Each write or reset gets 3 us, more than three times the slowest
settling seen (a write of 1 at sf, 839 ns). At the end of every phase Q and X1 to X4 must lie within 10%
of their rails. The rows hold the failures to 0 and the least margin inside the band to 25 mV, at all
five sections, and again in 30 mismatch samples at tt and at fs, the section with the least margin. The
table is from the spec group of the ``make check`` run of 2026-12-20, on the extracted netlist, whose
parasitics make every write and reset about two to four times slower than on the schematic and move
the margins by 0.03 mV at most.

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
     - 49.97
     - 107
     - 116
     - 72.2
   * - ss
     - 0
     - 49.94
     - 387
     - 384
     - 212
   * - ff
     - 0
     - 49.75
     - 47.4
     - 53.9
     - 35.9
   * - sf
     - 0
     - 49.87
     - 839
     - 782
     - 335
   * - fs
     - 0
     - 43.30
     - 233
     - 204
     - 139

Under mismatch every one of the 30 samples passes at tt and at fs. The least margin over the samples is
49.95 mV at tt and 38.73 mV at fs (sample 21).

Characterisation of DLRTP_DICE
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

DLRTP_DICE goes through the latch part of the characteriser (``unflipped_rows.characterise.latch``), in
one ngspice session per corner on the netlist that ``signoff extract`` writes. The session first
measures the cell's own time unit at the largest load and slew (the slower of D to Q and GATE to Q, plus
Q's transition: 294 ns at tt, 1030 ns at ss, 131 ns at ff), and every later run is laid out in that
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
     - the same bisection, one value for each slew: a GATE pulse must store a D opposite to Q, and a
       RESET_B pulse must clear a stored 1
   * - pin capacitance
     - charge over one edge divided by the supply, at the smallest slew and load: D from D to Q, GATE
       and RESET_B from an edge that does not move Q
   * - leakage
     - every state the latch can hold (ten: D, GATE and RESET_B with Q), each set by a transient and
       read 2 ms later, once the floating stack nodes have settled, at a gmin of 1e-18 S

The figures below are from the characteriser's runs on 2026-12-20 (``python -m
unflipped_rows.characterise.run``, the same code that ``make check`` runs). Delays and energies are at
the middle of the tables (third slew and third load, 5 fF), constraints at the smallest slews.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - D to Q rise / fall (ns)
     - 98.9 / 111
     - 258 / 402
     - 43.2 / 47.0
   * - GATE to Q rise / fall (ns)
     - 92.4 / 111
     - 241 / 383
     - 40.1 / 48.3
   * - RESET_B to Q rise / fall (ns)
     - 89.5 / 35.0
     - 232 / 109
     - 38.8 / 15.7
   * - setup of D rise / fall (ns)
     - 58.3 / 73.5
     - 163 / 283
     - 24.3 / 29.3
   * - hold of D rise / fall (ns)
     - -41.5 / -44.6
     - -101 / -166
     - -18.5 / -19.8
   * - recovery / removal of RESET_B (ns)
     - 46.9 / -32.2
     - 137 / -79.2
     - 19.2 / -14.3
   * - pulse width, GATE high / RESET_B low (ns)
     - 49.5 / 26.6
     - 140 / 100
     - 21.2 / 11.9
   * - energy of a write through GATE, Q rise + fall (fJ)
     - 11.4
     - 11.3
     - 11.7
   * - pin capacitance D / GATE / RESET_B (fF)
     - 23.5 / 47.7 / 44.0
     - 22.7 / 45.9 / 42.6
     - 24.9 / 51.3 / 46.8
   * - mean leakage over the ten states (pW)
     - 73.2
     - 4.09
     - 1240
   * - session time (s)
     - 474
     - 438
     - 415

The pins are heavy: each of the four groups has its own D, GATE and RESET_B drivers, made of the
library's large devices, so D alone loads a driver with 23 fF. The library's largest load is therefore
50 fF, so that one output can drive a DLRTP_DICE D pin and its wire within its tables. The setup and
energy cross-checks are described with INV_1's above.

Beside the kit's latch
~~~~~~~~~~~~~~~~~~~~~~

The kit's sky130_fd_sc_hd__dlrtp_1 has the same pins and function, so it was extracted and run through the
same latch characteriser as DLRTP_DICE, at one slew and one load. The kit's 1.8 V devices run far below
threshold at 0.5 V. In the run of ``make compare-latch`` on 2026-12-20, DLRTP_DICE was 37 to 54 times
faster from D or GATE to Q at tt and 82 to 237 times faster at ss, and its setup and hold times were 4 to
48 times smaller in magnitude at tt and 7 to 254 times at ss. It needs 12.5 times the area and 2.6 times
the energy per write, and it leaks about 3600 times more at tt and 870 times more at ss, because its 74
devices are all lvt against the kit's 20 standard and hvt devices.

A latch's leakage is read in a transient, because a closed latch has two operating points. Each state is
written, held for 200 ms and read at the end of the hold, at the operating points' gmin of 1e-18 S. The
library's own characterisation holds DLRTP_DICE 2 ms, by which its figure has settled. The hold is that long because a node that the inputs cut off settles on leakage currents alone.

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
