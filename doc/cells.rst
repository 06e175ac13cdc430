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

INV_1 has one nfet on an island just above VGND and one pfet on an island just below VPWR, with the
devices the trial chose (see the device document). A is taken in on a poly contact at mid-height and Y
runs as one li1 column between the two drains. Both pins are 0.85 um tall, so a router can reach each of
them from three tracks.

TAP carries a p+ tap just above VGND and an n+ tap just below VPWR, each with one contact and an li1
strap to its rail. Its implants keep the bands that every cell draws across the rails, so a TAP can sit
beside any cell, and in either flip, without a notch in nsdm, psdm or lvtn. FILL_1 carries the rails,
the n-well and the implants of a logic cell and nothing else.

Planned cells
-------------

The cells below are not built yet and stand in the pending list. The rules here are part of their
design from the start.

DLRTP_DICE is a D latch (GATE high transparent, RESET_B active low) whose state is held by a dual
interlocked cell of four nodes, X1 to X4. Writes and resets are never ratioed: every storage device has
a series device that opens while GATE is high or RESET_B is low, D enters through transmission gates,
and reset acts through devices that nothing opposes. The enables made inside the cell from GATE and
RESET_B are themselves nodes an ion can hit. No single enable node may both open the storage feedback
and drive D onto a sensitive pair, so the enable drivers are split per pair, and the immunity benches
strike every internal node, enables included, with D opposite to the stored value.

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
