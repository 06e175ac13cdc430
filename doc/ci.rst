CI
==

CI runs ``bash .ci/run`` in a fresh clone, which checks that the tools are installed and runs
``make check``. That target creates the Python virtual environment, then runs each phase below in turn
and prints its wall time, and ends by printing ``signoff/pending``. CI must end within 60 minutes on
two cores.

The times below are from two runs of ``.ci/run`` in fresh clones of main, with an empty HOME, on
2026-12-20, one on all eight cores of this machine and one held to two cores by ``taskset -c 0,1``.
Both ended ``SIGNOFF PASS``.

.. list-table::
   :header-rows: 1

   * - phase
     - what it runs
     - 8 cores (s)
     - 2 cores (s)
   * - setup
     - Python virtual environment from requirements.txt (the total less the phases)
     - 27
     - 20
   * - build
     - GDS, placement records, LEF and the template sheet of every cell, DLRTP_DICE's routing included
     - 11
     - 9
   * - islands
     - the island check of DLRTP_DICE
     - 0
     - 1
   * - extraction
     - ``signoff extract``
     - 2
     - 2
   * - device trial
     - the DC rule and FO4 delays of the extracted INV_1 at five sections
     - 11
     - 29
   * - characterisation
     - slew probes at all five sections, INV_1 and DLRTP_DICE at tt, ss and ff, Liberty and Verilog timing views
     - 421
     - 811
   * - platform
     - the OpenROAD platform in build/platform
     - 0
     - 0
   * - block
     - Yosys and OpenROAD on the block: 32 inverters and the DLRTP_DICE master and slave pair
     - 94
     - 86
   * - timing
     - OpenSTA at tt, ss and ff, the latch pair's setup and hold included
     - 0
     - 0
   * - tests
     - pytest, 527 tests, some running ngspice (the latch cross-checks among them), and the block and powered-netlist tests running Yosys and Icarus Verilog
     - 168
     - 164
   * - signoff run
     - ``signoff run signoff/library.toml``, of which the spec group (DLRTP_DICE's strike bench at five sections, its function rows and 60 mismatch samples) took 164 s and 494 s and the three faults 41 s and 39 s
     - 206
     - 535
   * - total
     -
     - 940
     - 1657

Characterising DLRTP_DICE sets the length of the characterisation phase. Each corner is one ngspice
session of about 7 minutes of one core (150 table runs, 60 bisections of ten runs and ten leakage states),
and the three corners run side by side, so on two cores the phase takes about 14 minutes. Characterising
INV_1 takes under a minute a corner, most of it loading the models and running the probe that sets the
corner's slew index. The probe runs at sf and fs too, where it gives the slowest delay that signoff's
logic step must exceed. The schematic sweep of the device trial (``make trial-sweep``, 53 minutes on
eight cores) and the comparisons with the kit's cells (``make compare``) are not part of CI.

In the block phase about 30 s is the detailed router working out DLRTP_DICE's pin access, because each
of its pins holds the cell's whole routed net. The router does this once for each orientation, so both
instances are placed in orientation N.

The strike bench of DLRTP_DICE costs two to three minutes of one core a section on the schematic and more
on the extraction, whose windows are longer, and signoff runs the five sections side by side, so on two
cores it sets the length of the signoff run.
