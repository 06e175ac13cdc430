Devices
=======

Every cell uses sky130_fd_pr__nfet_01v8_lvt at W 0.42 um, L 0.50 um and sky130_fd_pr__pfet_01v8_lvt at
W 0.63 um, L 0.80 um, as sized for INV_1. These were chosen by a trial of inverters at 0.5 V and 25 C,
first on schematic netlists and then on the extracted INV_1. Later cells use the same devices unless
their own extraction shows otherwise.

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
