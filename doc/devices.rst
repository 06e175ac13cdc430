Devices
=======

Logic cells use sky130_fd_pr__nfet_01v8_lvt at W 0.42 um, L 0.50 um and sky130_fd_pr__pfet_01v8_lvt at
W 0.63 um, L 0.80 um, as sized for INV_1. These were chosen by a trial of inverters at 0.5 V and 25 C,
first on schematic netlists and then on the extracted INV_1. Later logic cells use the same devices unless
their own extraction shows otherwise. Storage cells choose their devices by a rule of their own, which is
described under "Storage cells" below.

At 0.5 V the devices run near or below threshold, and the skewed sections move the n/p current ratio
by two orders of magnitude. An inverter that is well balanced at tt can fail to switch at fs or sf, so
the trial applies a DC rule before it looks at speed.

Rule
----

A candidate passes when, at each of the five sections tt, ss, ff, sf and fs:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
   * - largest gain of the DC transfer curve
     - above 1
   * - low noise margin, VIL - VOL at the unity-gain points
     - at least 50 mV
   * - high noise margin, VOH - VIH
     - at least 50 mV
   * - on current of the nfet (gate and drain at 0.5 V) over the off current of the pfet
     - at least 10
   * - on current of the pfet over the off current of the nfet
     - at least 10

Among the candidates that pass, the one with the least FO4 delay at ss is taken. The FO4 delay is the
mean of the rising and falling 50% delays of an inverter that drives four copies of itself and is driven
by a fifth.

Candidates
----------

The sweep covers nfet_01v8_lvt at L 0.15, 0.18, 0.25, 0.35 and 0.50 um against eight pfet options:
pfet_01v8 at L 0.15, 0.25 and 0.35 um, and pfet_01v8_lvt at L 0.35, 0.50, 0.65, 0.80 and 1.00 um
(the kit has no pfet_01v8_lvt bin under 0.35 um). One device is 0.42 um wide and the other 1, 1.5, 2,
3 or 4 times that, up to 1.68 um, on either side. That makes 360 candidates.

Results
-------

The schematic sweep (``make trial-sweep``, run on 2026-12-20 on eight cores in 53 minutes) passed 126
of the 360 candidates. The chosen inverter, on schematic netlists:

.. list-table::
   :header-rows: 1

   * - corner
     - gain
     - NML (mV)
     - NMH (mV)
     - Ion n / Ioff p
     - Ion p / Ioff n
     - rise (ns)
     - fall (ns)
     - FO4 (ns)
   * - tt
     - 32.1
     - 259
     - 161
     - 2.0e4
     - 1.7e6
     - 17.2
     - 21.4
     - 19.3
   * - ss
     - 31.4
     - 232
     - 191
     - 1.9e5
     - 1.3e6
     - 48.8
     - 63.4
     - 56.1
   * - ff
     - 31.1
     - 280
     - 133
     - 2.5e3
     - 1.3e6
     - 8.2
     - 10.4
     - 9.3
   * - sf
     - 33.7
     - 155
     - 267
     - 5.8e6
     - 3.0e4
     - 85.2
     - 83.8
     - 84.5
   * - fs
     - 30.8
     - 360
     - 54
     - 71
     - 3.4e7
     - 14.0
     - 43.9
     - 29.0

The next three candidates by FO4 delay at ss:

.. list-table::
   :header-rows: 1

   * - nfet_01v8_lvt W/L
     - pfet_01v8_lvt W/L
     - FO4 at ss (ns)
     - least NML (mV)
     - least NMH (mV)
     - least on/off ratio
   * - 0.63/0.50
     - 0.42/0.65
     - 70.3
     - 143
     - 54
     - 68
   * - 0.42/0.50
     - 0.84/1.00
     - 70.9
     - 160
     - 60
     - 98
   * - 1.68/0.50
     - 0.42/0.50
     - 72.0
     - 143
     - 52
     - 55

The fastest candidate with pfet_01v8 (nfet_01v8_lvt 0.42/0.35, pfet_01v8 0.84/0.15) takes 136 ns at ss
on schematic netlists. Drawn as INV_1 in a scratch copy of the project and extracted by
``signoff extract``, it takes 239 ns at ss, against 92.8 ns for the chosen devices drawn the same way
(four sites, both channels along x), so extraction shows pfet_01v8_lvt to be faster. Every pfet_01v8_lvt at L 0.35 um fails the high noise margin at fs,
where the off pfet outruns the on nfet.

The extracted INV_1 is held to the same rule in CI (``make trial``). Its DC figures equal the schematic
ones, because extraction adds only capacitance. In the ``make check`` run of 2026-12-20 on the three-site
INV_1, its FO4 delays at ss were 71.5 ns rising and 90.9 ns falling (81.2 ns mean), and at tt 24.0 ns and
30.2 ns (27.1 ns mean). The four-site drawing gave 92.8 ns at ss and 30.8 ns at tt, so laying both
channels along y took about 12% off the delay along with a quarter of the area.

The trial's currents and FO4 delays are compared in the tests with a second simulation of the same
inverter at tt, written apart from the trial's own deck (within 1% for the currents and 5% for each
edge). The noise margins and gain are checked on synthetic transfer curves whose unity-gain points are
known in closed form.

Consequences
------------

The high noise margin at fs is 54 mV, 4 mV above the limit. The trial does not include mismatch, so
cells with several devices in series, or with wider ratios, must repeat the DC rule on their own
extraction. Because every device is lvt, lvtn covers every cell and leakage is high: INV_1 leaks about
430 times more than the kit's inv_1 at tt (see "INV_1 beside the kit's inverter").

The pfet is wider than the nfet, so the p side of the row is the larger one. Two rows of 0.42 um nfet
islands need 1.785 um above VGND and two rows of 0.63 um pfet islands need 2.045 um below VPWR, which
leaves 0.25 um. The n-well and the nsdm/psdm edge sit at y = 1.91 um, in the middle of it. INV_1 lays
both channels along y, so the 0.80 um pfet gate costs height and the cell is three sites wide (see the
cells document).

Storage cells
-------------

A latch asks its devices for something the inverter trial does not test. In hold, a DLRTP_DICE storage
node at 0 is held by one path of three series nfets (the storage device and its two cuts) against three or
four off pfets, and at fs the off pfets are the stronger side. The inverter's rule weighs one on device
against one off device, so it cannot see this fight. We therefore choose the devices of storage cells by
what the latch itself must do.

A candidate gives every nfet of the cell one size and every pfet another. It passes when the DLRTP_DICE
function bench (write, hold with D opposite, and reset, with Q and X1 to X4 checked at the end of each of
its eleven phases) finds no failure at tt, ss, ff, sf and fs, and none in 30 mismatch samples at each of
tt and fs, all at 0.5 V and 25 C. Among the candidates that pass, we take the least area and then the
least leakage.

The figures in the table below are read as follows.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - margin
     - how far inside its band (within 10% of the supply of its rail) a node sits at a check, least over
       the five nodes and eleven checks. A node at its rail gives 50 mV, the most the figure can show.
   * - mismatch margin
     - the least margin over 30 samples of the kit's tt_mm or fs_mm models. Sample k is drawn with seed k
       (1 to 30) by ``setseed`` and ``reset``, so every candidate meets the same draws.
   * - leakage
     - the VPWR current at tt (VPB shares the source), averaged over four holds (Q = 1 and Q = 0, each with
       D = 1 and D = 0). Each hold is an operating point at a gmin of 1e-18 S, with the state set by nodeset.
   * - area
     - the sum over every device finger of W x (L + 0.28 um)

The area adds to each gate the length of one contact (0.17 um) and its spacing to the gate on each side
(0.055 um). Every gate carries its share of contacted diffusion in a layout, so gate area alone would
understate how much a short device saves.

The bench checks its own evidence. A run that ngspice reports as failed, or whose output lacks a figure,
stops the bench with an error. It also stops when two mismatch samples print the same figures, since that
means the mismatch was not redrawn, and when a hold does not sit at its levels.

Four candidates were run on the DLRTP_DICE schematic (36 devices, the output pfet in two fingers) with
``make storage-devices`` on 2026-12-20. It took 4.3 minutes with three ngspice sessions at once. Margins
are in mV, leakage in pA and area in um2.

.. list-table::
   :header-rows: 1

   * - nfet_01v8_lvt W/L
     - pfet_01v8_lvt W/L
     - verdict
     - tt
     - ss
     - ff
     - sf
     - fs
     - mismatch tt
     - mismatch fs
     - leakage
     - area
   * - 0.42/0.35
     - 0.42/0.80
     - passes
     - 50.0
     - 50.0
     - 49.9
     - 49.9
     - 45.2
     - 50.0
     - 39.1
     - 30.1
     - 13.19
   * - 0.42/0.35
     - 0.63/0.80
     - passes
     - 50.0
     - 50.0
     - 49.8
     - 50.0
     - 42.0
     - 50.0
     - 31.8
     - 69.2
     - 17.27
   * - 0.42/0.50
     - 0.42/0.80
     - passes
     - 50.0
     - 50.0
     - 49.9
     - 49.9
     - 46.9
     - 50.0
     - 44.1
     - 30.2
     - 14.39
   * - 0.42/0.50
     - 0.63/0.80
     - passes
     - 50.0
     - 50.0
     - 49.8
     - 49.9
     - 45.0
     - 50.0
     - 40.8
     - 69.2
     - 18.47

Every candidate passes, so area alone decides. Storage cells use nfet_01v8_lvt 0.42/0.35 and
pfet_01v8_lvt 0.42/0.80, which is the pair that the DLRTP_DICE schematic is drawn with. The least
margin of every candidate is at fs, and under mismatch it falls furthest with the 0.63 um pfets. The off
pfets carry the leakage, so the 0.63 um pfets leak 2.3 times as much, while the nfet length changes it by
0.3% at most. Leakage would have decided only between candidates of equal area, and there were none.

These are schematic figures. The sign-off configuration runs the same bench on DLRTP_DICE itself, at five
sections and in 30 samples at tt and fs, and asks for a least margin of 25 mV as well as no failure.
Every candidate here clears that margin too.
