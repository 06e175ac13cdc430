Design review
=============

Before any design work, the plan went to reviewers who had only the specification and the plan. They
worked concrete cases in ngspice 45 with the kit's combined models and in the installed OpenROAD, and
reported only faults they could show. A second round added R16 to R25: the first five from a reading of the
plan, the rest from schematic DICE latches and flip-flops simulated at 0.5 V with the chosen devices
(nothing extracted). A third round, after the first DLRTP_DICE was drawn and signed off, added R26 to R33:
the first four from measurements of that cell and a flow run as a new user would, the rest from a reading
of the changed plan and a 36-device DICE latch simulated on its schematic. The table keeps each finding,
the fix now in the design and what covers it. Where the part is not built yet, the row names the build
step that will cover it, and signoff/pending holds the item.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Single 0.42 um devices at 0.5 V are far from balanced. An inverter of pfet_01v8_lvt 0.42/0.35 and
       nfet_01v8_lvt 0.42/0.15 stays at 0.493 V with its input high at fs, and its high noise margin is
       29 mV at tt.
     - serious
     - Devices, lengths and the n/p width ratio are chosen by a trial with a DC rule at tt, ss, ff, sf and fs
       (gain above 1, both noise margins at least 50 mV, on current at least 10 times the opposing off
       current), then by speed at ss. The well edge is set only after the trial.
     - Built: the trial bench on schematic inverters (``make trial-sweep``) and on the extracted INV_1
       (``make trial``, run in CI), reported in the device document.
   * - R2
     - Liberty indices were ten times too short. INV_1 of minimum devices into 10 fF at ss gave 410 ns delay
       and 575 ns fall slew.
     - serious
     - Breakpoints come from each corner's own measured slews, from the fastest at the smallest load to
       the worst at the largest load, and the largest is every pin's max_transition.
     - Built: the characteriser probes each corner's slews at 0.5 fF and 50 fF and fails when any table's
       transition lies beyond the largest slew index (tested both ways), and a test holds the routed
       block's worst slew at each corner under the largest index.
   * - R3
     - An ideal current source across one device of a three-device stack flips the cell at 2 fC and drives
       the inner node to 4.6 V at 50 fC.
     - serious
     - The channel model is I = i(t) tanh(Vds / 26 mV) in the device's conduction sense, and a closed-form
       case bounds one struck device to the inner node's C times the supply.
     - Build step 9: at 50 fC one and two struck devices hold and three flip, inner nodes inside the rails.
   * - R4
     - The DICE has four sensitive pairs per state (for X1 = X3 = 1: X1n-X3n, X1n-X4p, X3n-X2p, X2p-X4p),
       and the first island order put three of them one pitch apart.
     - serious
     - The search simulates all six pairs in both states and its list feeds the island check and the screen.
       The p-side order is G2 G3 G4 G1, which puts all eight pairs two pitches apart.
     - Built for DLRTP_DICE: the pair bench (``strike --pairs``) strikes all six pairs in both states with
       1 pC at all five sections, and a test holds the union of what it flips on the extraction to the eight
       pairs listed in cell.toml. The island check reads the same list and measures each pair on the drawn
       cell in the islands phase of ``make check``: the least is 2.09 um (X1p-X3p) against the 2 um floor,
       and the fault ``dice_islands_merged``, G3's nfet strip joined to G4's, is caught by it. The
       critical-charge search on the extraction and the screen are build steps 9 and 11.
   * - R5
     - DICE write and reset were ratioed fights that the nfets lose (X1 left at 0.498 V at tt, reset losing
       32:1 at tt and 64:1 at ss).
     - serious
     - Every storage device has a series device that opens while GATE is high or RESET_B is low, D enters
       through transmission gates, and reset acts through devices that nothing opposes. The triple-stacked
       latch's feedback is cut the same way.
     - Built for DLRTP_DICE: its schematic writes, holds and resets at all five sections and in 30 mismatch
       samples at tt and fs (the function rows, see the cells document). signoff's logic check follows with
       the layout. DLRTP_TS3 is build step 5.
   * - R6
     - The isotropic sampler weighted every direction equally: 6633 hits through one small box against
       4843 for isotropic lines (Cauchy value 4970).
     - serious
     - The entry point is drawn over a fixed disc covering every projection of the world, and a missed line
       is discarded without drawing a new direction.
     - Build step 10: the single-box case against the surface-area ratio and a two-box case against a
       numerically integrated reference.
   * - R7
     - Magic's netlist carries no device positions and signoff renumbers devices, so the island check had
       nothing to place.
     - serious
     - The generator writes a placement record (name, model, island, gate rectangle) beside each GDS, and
       the build holds it to the gates found in the GDS and to the schematic's devices.
     - Built now: the record is checked on every cell at every build, and tests fail a missing record, a
       garbled record, a dropped device, a garbled name and a gate moved off the drawing. The island check
       holds DLRTP_DICE's record to its GDS in the islands phase of ``make check`` (37 gates, each claimed
       by one device finger on its recorded island).
   * - R8
     - After 50 fC on a DICE node at ss, the cell recovered only 240 ns later, so a short window reads a
       recovering cell as upset.
     - serious
     - A flip counts only when every storage node is within 10% of a rail in the opposite legal state at the
       end of a 2 us window. An unsettled run is an error.
     - Built: the strike bench judges every case by this rule at the end of a window set per section, stops
       on an unsettled case or one that recovers in more than a quarter of its window, and is tested on
       held, flipped and unsettled levels and either side of the 10% band.
   * - R9
     - An ``exp`` source at a 1 ns step misses the strike, and a 10 ps step costs 8 s a transient.
     - serious
     - PWL injection with breakpoints. CI runs single-transient immunity benches, and the full bisection
       is ``make study``.
     - Built: the tests hold the PWL pulse to 50 fC within 1% by hand, charge a 1 pF node to Q/C within 1%
       in ngspice at the production step, and show that an ``exp`` source at a 1 ns step delivers less than
       half the charge. The bisection of build step 9 is not built yet.
   * - R10
     - OpenROAD-flow-scripts stops with RSZ-0022 without a buffer, and Yosys's ``abc -liberty`` asserts
       with only INV, BUF and MAJ3.
     - serious
     - The blocks of steps 3 and 7 are structural RTL routed by a short OpenROAD script of our own. Step 8
       adds BUF_2, CONB_1 and NAND2_1 and moves the block to OpenROAD-flow-scripts.
     - Built for step 3: the inverter block is linked by Yosys against our Liberty alone and placed and
       routed by our own script in CI, with tests that it links and that it fails to link without INV_1.
   * - R11
     - Signoff's 150 ps clock-pin slew cannot be met at 0.5 V (4 to 80 ns from a BUF_2-sized buffer).
     - serious
     - The block's configuration sets ``slower_variant`` with a measured scale and its reason, and the
       period is at least 50 times the port-to-register skew at ss.
     - Build step 8: signoff's timing group on the first clocked block.
   * - R12
     - With no well label layers, Magic extracted the bodies onto VSUBS and an unnamed well, so every
       cell would fail LVS.
     - serious
     - The rule table carries the nwell label and pin (64/5, 64/16) and the pwell label and pin (64/59,
       122/16), and cells draw them as the kit's cells do.
     - Built now: signoff lvs passes INV_1 and FILL_1 with VPB and VNB as separate ports.
   * - R13
     - ``tapcell -distance`` is half the in-row pitch, so the planned value gave 55.2 um between taps.
     - serious
     - The flow is given D = 13.8 um (30 sites), derived from the rule table, and the bound is (P - w)/2.
       Without end caps OpenROAD started alternate rows 27.6 um in, so TAP is also placed at both ends of
       every row.
     - Built: tests of the derivation just under and just over the bound, and of the placed DEF's first
       tap, last tap and largest gap in every row, on cases and on the routed block.
   * - R14
     - Characterisation costs about 43 CPU minutes for the latches alone, over the planned budget.
     - minor
     - The budget is 50 CPU minutes, and every ngspice session serves a whole cell and corner.
     - Built for INV_1 and DLRTP_DICE: one session per cell and corner, about 10 s each for INV_1 and 142 to
       152 s each for the 36-device DLRTP_DICE (150 table runs, 60 bisections of ten runs and ten leakage
       states), about 7.3 CPU minutes for the latch at three corners in ``make liberty`` on 2026-12-20; the
       CI phase times are in the CI document.
   * - R15
     - The right triangle buys only a factor of two at minimum spacing (377 triple hits against 765 in a
       line, in 10^6 lateral chords).
     - minor
     - None needed for the planted fault, which is still caught. Spacing the islands lowers the count.
     - Build step 10: the screen's lateral counts for DLRTP_TS3 and its line patch.
   * - R16
     - GATE low, Q = 0, D = 1: a 50 fC hit on the one enable net of a DICE latch opens every transmission
       gate and cuts every feedback device, and the latch stores 1. The immunity rows struck only storage
       nodes, so they would still pass.
     - serious
     - Each written node has its own enable NAND and reset pfet inside its group, and the pins gate the
       nfet halves of the write gates, the pull-up cuts and the reset pfets directly, so no internal node
       can open a whole write path or reach more than one storage node (the cells document lists each
       node). The bench strikes every internal node with D opposite.
       DLRTP_TS3 cannot split its single loop, so its enable node is a one-volume group of the search and
       the screen.
     - Built for DLRTP_DICE: the strike rows at all five sections on the extracted netlist (no flips in 80
       to 96 cases a section, see the hardening document), and the fault ``dice_shared_enable``, which plants
       one enable pair for both written nodes and is caught in hold at tt. The TS3 enable node is build
       steps 5 and 10.
   * - R17
     - With Q of the DFRTP_DICE master buffered from one node, a hit on that node just before CLK falls is
       copied into all four slave nodes, and the slave closes on a legal wrong state while the master
       recovers (about 240 ns at ss).
     - serious
     - Not built yet. Each slave node is written from its own master node through its own transmission
       gate.
     - Build steps 8 and 9: strikes on each master node at offsets before the falling edge; listed in
       signoff/pending.
   * - R18
     - DLRTP_1 has the same pins and function as the hardened latches and is faster, so a resizer swaps a
       hardened instance for it and every check of the block still passes.
     - serious
     - Not built yet. DLRTP_1 is dont_use in Liberty, and the routed netlist is checked for each hardened
       instance's cell type.
     - Build steps 8 and 9: the cell-type check on the routed netlist; listed in signoff/pending.
   * - R19
     - Yosys's opt_merge folds the three identical voted DLRTP_TS3 copies into one, and MAJ3_1 then votes one
       latch three times.
     - serious
     - Not built yet. The three copies are instantiated by name with ``keep``.
     - Build step 8: a check that each MAJ3_1 input comes from a different DLRTP_TS3 instance; listed in
       signoff/pending.
   * - R20
     - In bulk SKY130 a stack's outer drain is the storage node, so one chord through it can flip the cell,
       but the screen counted only chords through all three islands of a stack, which are zero at normal
       incidence.
     - serious
     - Not built yet. Every outer drain and the enable node's drain of DLRTP_TS3 are one-volume groups,
       counted beside the triple hits.
     - Build step 10: the screen's report for DLRTP_TS3 lists them; listed in signoff/pending.
   * - R21
     - GATE high, D = 1, one inverter driving the inverted D to X2 and X4: a 50 fC hit on its pfet drain 2 or
       10 ns before the enables close leaves the cell storing 0 at tt, ss, sf and fs, 10 fC is enough at tt,
       ss and fs, and at fs a hit 40 ns early still flips it.
     - serious
     - Each group has its own D driver, and only the D pin is shared.
     - Built for DLRTP_DICE: the strike rows strike every data and control node 2, 10 and 40 ns before the
       write gates close, at all five sections, with no flip, and the fault ``dice_shared_data`` plants one
       inverter for X2 and X4 and is caught at fs 2 ns before closing.
   * - R22
     - With the DFRTP_DICE slave closing 30 ns after the master opens, a D change 400 ns before CLK falls
       races into the slave at fs (60 ns edges), and at 60 ns of skew at tt and sf. Liberty corners are tt,
       ss and ff, so fs would never be simulated.
     - serious
     - Not built yet. The enables are derived so that the slave is closed before the master opens at every
       section, for example by gating each master enable with the slave's.
     - Build step 8: a race bench at all five sections on the extracted netlist, repeated under mismatch.
   * - R23
     - One DICE enable held in write with D opposite: the latch held 1 us at ss and sf and 3 us at tt, but
       flipped after 600 ns at fs and within 3 us at ff. A real 50 fC hit on an enable driver recovers in
       70 ns at most, a margin of about 25 times at fs.
     - minor
     - sf and fs are corners of the library's sign-off configuration with no Liberty, so every spec row
       runs at all five sections, and one held-write row runs at fs for twice the worst recovery the bench
       measures.
     - Built: the library run covers sf_025C_0v50 and fs_025C_0v50, and the strike bench holds each written
       node's enable low at fs for twice the longest enable recovery on the extracted netlist, with no flip.
       Probed further with ``--held``, the extracted cell holds EB2 or EB4 forced low for 600, 1200 and
       2400 ns at fs, because the pins keep the nfet half of each write gate shut.
   * - R24
     - Mismatch runs were missing from the CI budget: 30 samples at five sections for four storage cells
       add about 13 CPU minutes, which takes the 2-core estimate past an hour on paper.
     - minor
     - The line is in the budget, one ngspice session serves a cell and section (``reset`` redraws mismatch
       without a reload), and measured figures decide where tables are made leaner.
     - Build steps 4 to 9: the CI phase table in the CI document.
   * - R25
     - At 0.5 V the channel-strike rows cannot fail. At ss and 50 fC no stack of DLRTP_TS3 and no device of
       DLRTP_1 flipped when struck, and 500 fC across the whole reset pfet stack left the node at 0.498 V,
       because the shunt holds a node for about 0.3 ns while the loop takes tens of ns to regenerate.
     - serious
     - Channel rows run at 1.8 V, each beside a control case that must flip. At 0.5 V the DLRTP_TS3 rows
       are junction rows with a bound on the ratio to DLRTP_1's least charge.
     - Build steps 5 and 9: the control case flips in every run, and the bench exits non-zero when it does
       not.
   * - R26
     - The first DLRTP_DICE was 108 sites (202.7 um\ :sup:`2`, 12.5 times the kit's dlrtp_1) against a
       60-site tap pitch, so OpenROAD's detailed placer could not place it after tapcell (DPL-0036 at 23%),
       the block placed it by hand, and it tied its own wells.
     - serious
     - Every cell is at most 59 sites and relies on TAP. DLRTP_DICE writes two nodes (36 devices instead of
       74), folds its p islands into two rows, stands G1's and G3's nfets upright and takes RESET_B on a poly
       bus.
     - Built: DLRTP_DICE is 32 sites (60.1 um\ :sup:`2`, 3.7 times the kit's dlrtp_1) with VPB and VNB
       ports, and the block places every cell after tapcell with nothing placed by hand (the block phase of
       ``make check``; the placed-DEF test holds the taps).
   * - R27
     - The inverter's device rule does not see a latch's hold: with pfet_01v8_lvt at L 0.35 the schematic
       DICE loses every phase at fs, and at W 0.42 and L 0.50 X2 drifts to 0.23 V in a hold with D opposite.
     - serious
     - Storage cells choose their devices by their own rule: write, hold with D opposite and reset at five
       sections and 30 mismatch samples at tt and fs, then the least area, then the least leakage.
     - Built: ``make storage-devices`` on 2026-12-20 passed all four candidates and chose nfet_01v8_lvt
       0.42/0.35 with pfet_01v8_lvt 0.42/0.80 (the device document), and the function and mismatch rows of
       DLRTP_DICE pass on its extraction (least margin 45.2 mV at fs, 39.1 mV over the mismatch samples).
   * - R28
     - GATE was 47.7 fF (the kit's latch 1.75 fF), so the block's INV_1 on clk_b drove 56.9 fF against its
       own 50 fF max_capacitance, and the block's timing checked only slews.
     - serious
     - The two-node write puts GATE on six gates. The block's timing reports every net against
       max_transition and max_capacitance at tt, ss and ff and fails on a violation.
     - Built: GATE is 12.9 fF at tt and 14.0 fF at ff (``make liberty`` on 2026-12-20); the timing phase of
       ``make check`` reports no limit violation at the three corners, and a test plants an overload of its
       own and finds it reported.
   * - R29
     - One latch session cost 415 to 474 s a corner and one storage cell's rows 494 s of 2-core wall time,
       so three more latch-like cells would take the 2-core CI past the hour.
     - serious
     - A latch session of at most 100 s a corner and one storage cell's rows within 120 s of 2-core wall
       time, before DFRTP_DICE, with strike windows from the new cell's measured recovery.
     - In part: the 36-device cell's sessions take 142 to 152 s, and its spec rows 56 s on eight cores and
       175 s on two (the CI document, runs of 2026-12-20). The lean sessions and windows are the next
       issue's, and the CI phase table covers them.
   * - R30
     - A flip-flop of two latches at the studied density (42 sites for 36 devices) would be about 79 sites,
       over the 59 between taps, and OpenROAD's first and last rows leave segments of only 29 free sites.
     - serious
     - DLRTP_DICE is drawn to 32 sites, and the block's flow keeps a cell wider than 29 sites placeable
       in every row.
     - Built for DLRTP_DICE (32 sites) and the block's placed-DEF test. DFRTP_DICE's width is build step 8,
       where moving the well edge to let the n row fold is the next lever.
   * - R31
     - With plain X1 and X3, which pairs flip depends on the section and the charge: on the schematic X1p
       with X3p flips only at some sections, and a pair bench at one section would drop pairs that the island
       check and the screen read.
     - serious
     - The pair bench strikes all six pairs in both states at 1 pC, above every threshold found, at all five
       sections, and the sensitive list is the union.
     - Built: the pair test on the extraction in ``make check`` flips exactly the eight listed pairs at the
       union of the five sections (X1p-X3p holds at fs). Its schematic variant stops at ff with "timestep
       too small" and is a listed miss in signoff/pending.
   * - R32
     - A folded p island is two diffusion polygons, which an island check that takes connected diffusion as
       one island would fail.
     - minor
     - A group may own several polygons, no polygon may hold two groups, and a pair's distance is the least
       over every polygon of both groups.
     - Built: the island check's tests include a folded group in both orders, and DLRTP_DICE's G2 and G4
       each own three polygons on the drawn cell.
   * - R33
     - The 36-device circuit's mismatch evidence was ten samples at fs against the rule's 30 at tt and fs.
     - minor
     - The storage-device bench runs the 30 samples at tt and fs before the circuit is drawn.
     - Built: ``make storage-devices`` (least 39.1 mV at fs on the schematic) and the mismatch rows on the
       extraction (least 39.06 mV at fs, sample 14).
   * - F1
     - At ss a GATE pulse of the Liberty width stored no 0, because the search wrote only a 1.
     - serious
     - Both values are searched at every slew, the longer kept.
     - The GATE pulse test at tt, ss and ff.
   * - F2
     - Claims gave no conditions, yet a write fails at 0.45 V at sf and -40 C, and at fs and 125 C.
     - serious
     - Claims stated at 0.50 V and 25 C, failures named.
     - Nothing runs other supplies or temperatures.
