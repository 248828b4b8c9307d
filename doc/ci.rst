Continuous integration
======================

``.ci/run`` checks that the tools and the kit are present, installs the ``crivet`` package, and calls ``make test``, which runs the unit tests, builds the library, characterises it, routes the inverter block, runs the tests of the routed block and runs ``signoff run signoff/crivet.toml``. It prints the CPU and wall time of every stage and the pending list at the end. CI fails on SIGNOFF FAIL or SIGNOFF ERROR and passes on SIGNOFF OPEN or SIGNOFF PASS.

Stage times
-----------

Both runs were made on commit b49e3ef from a fresh clone with an empty HOME. The first used all 8 cores of the machine, the second was held to two cores with ``taskset -c 0,1`` while other work ran on the remaining six, which may have lengthened its wall times. CPU is user plus system time of the stage and everything it started. Both ended in SIGNOFF OPEN with 655 unit tests passed.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall, 8 cores (s)
     - CPU, 8 cores (s)
     - Wall, 2 cores (s)
     - CPU, 2 cores (s)
   * - install
     - 13.7
     - 13.4
     - 10.6
     - 10.2
   * - unit tests
     - 84.4
     - 87.7
     - 80.8
     - 81.5
   * - library (devices, layouts, LEF of 3 cells)
     - 1.9
     - 1.9
     - 1.8
     - 1.8
   * - lib (extraction and characterisation at typ and slow, Verilog, datasheets)
     - 10.1
     - 44.2
     - 25.4
     - 45.8
   * - block (synthesis, placement and routing of the inverter block)
     - 37.3
     - 40.3
     - 47.8
     - 48.9
   * - routed (tests of the routed block)
     - 0.7
     - 0.7
     - 1.1
     - 1.1
   * - signoff
     - 73.4
     - 241.5
     - 167.7
     - 302.7
   * - whole run
     - 221.7
     - 429.8
     - 335.2
     - 492.0

Inside signoff the kit's DRC of the three drawn cells took 16 s of wall time, the abutment array 14 s, the routed check 23 s, the spec rows 24 s and the faults 48 s on 8 cores (79 s, 73 s, 91 s, 81 s and 75 s on two). The spec rows now run the DFLAT_1 margin bench on the schematic at typ and slow, about 10 transients of 10 cases each per corner. The faults stage plants the halved filter capacitor, which runs that bench again in a copy, beside the no-TAP row study. The unit tests grew by the filter theory, the margin search and its ngspice cases (``tests/test_margin.py`` about 35 s of CPU).

Against the budget
------------------

The plan's budget for the finished library is 115 CPU-minutes, and this run spends 8.2 on two cores. Characterisation of the three cells at two corners takes 0.8 CPU-minutes of the 30 set aside for extraction and characterisation, and the inverter block 0.8 of its 8. Signoff as a whole takes 5.0 CPU-minutes on two cores, against the 20 set aside for the drawn checks, abutment and the routed check and the 40 for the spec rows and faults together. Its CPU was not split by check, so the share of the margin bench and of the halved-capacitor fault is not known. The unit tests and install take 1.5 CPU-minutes of their 4.
