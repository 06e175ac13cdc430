CI
==

CI runs ``bash .ci/run`` in a fresh clone, which checks that the tools are installed and runs
``make check``. That target creates the Python virtual environment, then runs each phase below in turn
and prints its wall time, and ends by printing ``signoff/pending``. CI must end within 60 minutes on
two cores.

The times below are from two runs of ``.ci/run`` in a fresh clone with an empty HOME on 2026-12-20, one
on all eight cores of this machine and one held to two cores by ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - phase
     - what it runs
     - 8 cores (s)
     - 2 cores (s)
   * - setup
     - Python virtual environment from requirements.txt (the total less the phases)
     - 20
     - 24
   * - build
     - GDS, placement records, LEF and the template sheet of every cell
     - 0
     - 0
   * - extraction
     - ``signoff extract``
     - 2
     - 3
   * - device trial
     - the DC rule and FO4 delays of the extracted INV_1 at five sections
     - 13
     - 36
   * - characterisation
     - slew probe at ss, INV_1 at tt and ss, Liberty and Verilog timing views
     - 19
     - 19
   * - platform
     - the OpenROAD platform in build/platform
     - 0
     - 0
   * - block
     - Yosys and OpenROAD on the 32-inverter block
     - 4
     - 5
   * - timing
     - OpenSTA at tt and ss
     - 0
     - 0
   * - tests
     - pytest, 168 tests, four of them running ngspice, two running Yosys and five running Icarus Verilog
     - 70
     - 107
   * - signoff run
     - ``signoff run signoff/library.toml``
     - 11
     - 24
   * - total
     -
     - 139
     - 218

Characterising INV_1 takes about 10 s a corner, most of it loading the models. The probe at ss that
sets the slew index takes 8 s. The schematic sweep of the device trial (``make trial-sweep``, 53
minutes on eight cores) is not part of CI.
