CI
==

CI runs ``bash .ci/run`` in a fresh clone, which checks that the tools are installed and runs
``make check``. That target creates the Python virtual environment, then runs each phase below in turn
and prints its wall time, and ends by printing ``signoff/pending``. CI must end within 60 minutes on
two cores.

The times below are from two runs of ``.ci/run`` in fresh clones of main, with an empty HOME, on
2026-12-20, one on all eight cores of this machine and one held to two cores by ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - phase
     - what it runs
     - 8 cores (s)
     - 2 cores (s)
   * - setup
     - Python virtual environment from requirements.txt (the total less the phases)
     - 22
     - 30
   * - build
     - GDS, placement records, LEF and the template sheet of every cell
     - 0
     - 0
   * - islands
     - the island check of every drawn cell with groups (none is drawn yet)
     - 1
     - 1
   * - extraction
     - ``signoff extract``
     - 2
     - 3
   * - device trial
     - the DC rule and FO4 delays of the extracted INV_1 at five sections
     - 12
     - 44
   * - characterisation
     - slew probes at all five sections, INV_1 at tt, ss and ff, Liberty and Verilog timing views
     - 18
     - 49
   * - platform
     - the OpenROAD platform in build/platform
     - 0
     - 0
   * - block
     - Yosys and OpenROAD on the 32-inverter block
     - 6
     - 6
   * - timing
     - OpenSTA at tt, ss and ff
     - 0
     - 1
   * - tests
     - pytest, 415 tests, eleven of them running ngspice, and the block and powered-netlist tests running Yosys and Icarus Verilog
     - 151
     - 172
   * - signoff run
     - ``signoff run signoff/library.toml``, of which the spec group (DLRTP_DICE's strike bench at five sections, its function rows and 60 mismatch samples) took 163 s and 480 s and the two faults 62 s and 62 s
     - 228
     - 544
   * - total
     - 
     - 440
     - 850

Characterising INV_1 takes about 8 s a corner, most of it loading the models. The probe that sets a
corner's slew index takes 6 to 9 s. It runs at sf and fs too, where it gives the slowest delay that
signoff's logic step must exceed. The schematic sweep of the device trial (``make trial-sweep``, 53
minutes on eight cores) is not part of CI.

The block phase above is from before the block took its pair of DLRTP_DICE. With the pair it takes
about 40 s on two cores, of which about 30 s is the detailed router working out DLRTP_DICE's pin access,
because each of its pins holds the cell's whole routed net. The router does this once for each
orientation, so both instances are placed in orientation N.

The strike bench of DLRTP_DICE costs two to three minutes of one core a section, and signoff runs the
five sections side by side, so on two cores it sets the length of the run. It is the first place to look
when the two-core total grows.
