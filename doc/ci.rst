CI
==

CI runs ``bash .ci/run`` in a fresh clone, which checks that the tools are installed and runs
``make check``. That target creates the Python virtual environment, then runs each phase below in turn
and prints its wall time, and ends by printing ``signoff/pending``. CI must end within 60 minutes on
two cores.

The times below are from two runs of ``.ci/run`` in fresh clones of main, with an empty HOME, on
2026-12-21, one on all eight cores of this machine and one held to two cores by ``taskset -c 0,1``.
Both ended ``SIGNOFF PASS``, in 5 min 34 s and 9 min 21 s.

.. list-table::
   :header-rows: 1

   * - phase
     - what it runs
     - 8 cores (s)
     - 2 cores (s)
   * - setup
     - Python virtual environment from requirements.txt (the total less the phases)
     - 25
     - 21
   * - build
     - GDS, placement records, LEF, the template sheet and the cell pictures, DLRTP_DICE's routing included
     - 3
     - 3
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
     - 30
   * - characterisation
     - slew probes at all five sections, INV_1 and DLRTP_DICE at tt, ss and ff, Liberty and Verilog timing views
     - 126
     - 231
   * - platform
     - the OpenROAD platform in build/platform
     - 0
     - 0
   * - block
     - Yosys and OpenROAD on the block: 32 inverters and the DLRTP_DICE master and slave pair, placed by the
       placer after the taps
     - 10
     - 13
   * - timing
     - OpenSTA at tt, ss and ff, the latch pair's setup and hold and every pin's and input's limits included
     - 1
     - 0
   * - tests
     - pytest, 750 tests, some running ngspice (the latch cross-checks, the GATE pulse test and the pair
       bench on the schematic and the extraction among them), and the block and powered-netlist tests
       running Yosys and Icarus Verilog
     - 121
     - 176
   * - signoff run
     - ``signoff run signoff/library.toml``, of which the spec group (DLRTP_DICE's strike bench at five
       sections, its function rows and 60 mismatch samples) took 22 s and 70 s and the three faults 12 s
       and 13 s
     - 35
     - 84
   * - total
     -
     - 334
     - 561

Characterising DLRTP_DICE sets the length of the characterisation phase. Each corner is one ngspice
session of about one and a half to two minutes of one core (150 table runs, 63 bisections of ten runs
and ten leakage states), and the three corners run side by side, so on two cores the phase takes about
four minutes. The first, 74-device DLRTP_DICE took about 7 minutes a corner. Characterising INV_1 takes
about 10 s a corner, most of it loading the models and running the probe that sets the corner's slew
index. The probe runs at sf and fs too, where it gives the slowest delay that signoff's logic step must
exceed. The schematic sweep of the device trial (``make trial-sweep``, 53 minutes on eight cores), the
storage-device bench (``make storage-devices``, about 4 minutes on three cores) and the comparisons with
the kit's cells (``make compare``) are not part of CI.

The strike bench of DLRTP_DICE costs about 20 s of one core a section on the extraction, and signoff
runs the five sections side by side with the function rows and the mismatch samples.
