Design review
=============

Before any design work, the plan went to reviewers who had only the specification and the plan. They
worked concrete cases in ngspice 45 with the kit's combined models and in the installed OpenROAD, and
reported only faults they could show. A second reading of the plan added cases S1 to S5, found by reasoning
and not simulated. The table keeps each finding, the fix now in the design and what covers it. Where the
part is not built yet, the row names the build step that will cover it, and signoff/pending holds the item.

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
     - Built: the characteriser probes each corner's slews at 0.5 fF and 25 fF and fails when any table's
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
     - Build steps 4 and 9: the search on the extracted DLRTP_DICE reports these pairs, and a test holds
       the island check and the screen to its list.
   * - R5
     - DICE write and reset were ratioed fights that the nfets lose (X1 left at 0.498 V at tt, reset losing
       32:1 at tt and 64:1 at ss).
     - serious
     - Every storage device has a series device that opens while GATE is high or RESET_B is low, D enters
       through transmission gates, and reset acts through devices that nothing opposes. The triple-stacked
       latch's feedback is cut the same way.
     - Build steps 4 and 5: a schematic bench of write, hold and reset at all five sections, then signoff's
       logic check, which runs at all five sections.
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
       garbled record, a dropped device, a garbled name and a gate moved off the drawing.
   * - R8
     - After 50 fC on a DICE node at ss, the cell recovered only 240 ns later, so a short window reads a
       recovering cell as upset.
     - serious
     - A flip counts only when every storage node is within 10% of a rail in the opposite legal state at the
       end of a 2 us window. An unsettled run is an error.
     - Build step 9: the ss bench at 50 fC reports not flipped, and the same run cut at 100 ns fails as
       unsettled.
   * - R9
     - An ``exp`` source at a 1 ns step misses the strike, and a 10 ps step costs 8 s a transient.
     - serious
     - PWL injection with breakpoints. CI runs single-transient immunity benches, and the full bisection
       is ``make study``.
     - Build step 9: the RC closed-form check at the production source and step, and a copy with ``exp`` at
       a 1 ns step that must fail.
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
     - Built for INV_1: one session per cell and corner, about 11 s each; the CI phase times are in the CI
       document.
   * - R15
     - The right triangle buys only a factor of two at minimum spacing (377 triple hits against 765 in a
       line, in 10^6 lateral chords).
     - minor
     - None needed for the planted fault, which is still caught. Spacing the islands lowers the count.
     - Build step 10: the screen's lateral counts for DLRTP_TS3 and its line patch.
   * - S1
     - A 50 fC hit on an enable node made inside a hardened latch from GATE or RESET_B opens the storage
       feedback and writes D into all four DICE nodes (and into the enabled inverters of DLRTP_TS3). The
       immunity rows strike only storage nodes, so they would still pass.
     - serious
     - Not built yet. No single node may both open the storage feedback and drive D onto a sensitive pair,
       so enable drivers are split per pair, and the immunity rows strike every internal node with D
       opposite to the stored value.
     - Build steps 4, 5 and 9; listed in signoff/pending.
   * - S2
     - With CLK high, one hit on the DFRTP_DICE master node that feeds the transparent slave can be held by
       the slave if CLK falls during the master's recovery (about 240 ns at ss).
     - serious
     - Not built yet. Each slave node is driven from its own master node through a separate driver, and
       immunity cases strike each master node shortly before CLK falls.
     - Build steps 8 and 9; listed in signoff/pending.
   * - S3
     - DLRTP_1 has the same pins and function as the hardened latches, so a resizer can swap a hardened
       instance for it and every check of the block still passes.
     - serious
     - Not built yet. DLRTP_1 is dont_use in Liberty, hardened instances are kept from resizing, and the
       routed netlist is checked for each hardened instance's cell type.
     - Build steps 8 and 9; listed in signoff/pending.
   * - S4
     - Yosys's opt_merge can merge the three voted DLRTP_TS3 copies into one, so one upset passes the voter.
     - serious
     - Not built yet. The three copies are instances with keep attributes, and the routed netlist is checked
       for three distinct DLRTP_TS3 drivers on each MAJ3_1.
     - Build step 8; listed in signoff/pending.
   * - S5
     - In bulk SKY130 one hit on a stack's outer drain disturbs the node, but the screen counted only chords
       through all three islands of a stack, which are zero at normal incidence.
     - serious
     - Not built yet. Each TS3 storage stack's outer drain is a one-volume group of the screen, reported
       beside the triple-hit count.
     - Build step 10; listed in signoff/pending.
