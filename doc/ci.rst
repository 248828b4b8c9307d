Continuous integration
======================

``.ci/run`` checks that the tools and the kit are present, installs the ``crivet`` package, and calls ``make test``, which runs the unit tests, builds the library, characterises it, routes the inverter block, runs the tests of the routed block and runs ``signoff run signoff/crivet.toml``. It prints the CPU and wall time of every stage and the pending list at the end. CI fails on SIGNOFF FAIL or SIGNOFF ERROR and passes on SIGNOFF OPEN or SIGNOFF PASS.

Stage times
-----------

Both runs were made on commit 637749e from a fresh clone with an empty HOME. The first used all 8 cores of the machine, the second was held to two cores with ``taskset -c 0,1``. CPU is user plus system time of the stage and everything it started. Both ended in SIGNOFF OPEN with 182 unit tests passed.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall, 8 cores (s)
     - CPU, 8 cores (s)
     - Wall, 2 cores (s)
     - CPU, 2 cores (s)
   * - install
     - 11.6
     - 11.4
     - 13.1
     - 12.9
   * - unit tests
     - 55.1
     - 57.9
     - 61.8
     - 62.6
   * - library (devices, layouts, LEF of 3 cells)
     - 1.7
     - 1.7
     - 2.0
     - 2.0
   * - lib (extraction and characterisation at typ and slow, Verilog, datasheets)
     - 8.8
     - 37.3
     - 21.5
     - 38.4
   * - block (synthesis, placement and routing of the inverter block)
     - 38.2
     - 41.5
     - 39.9
     - 42.3
   * - routed (tests of the routed block)
     - 0.8
     - 0.8
     - 1.0
     - 1.0
   * - signoff
     - 71.8
     - 157.6
     - 111.3
     - 157.8
   * - whole run
     - 188.1
     - 308.1
     - 250.5
     - 316.8

Inside signoff the kit's DRC of the three cells took 13 s of wall time, the abutment array 15 s, the routed check of the block 17 s and the faults 54 s on 8 cores (45 s, 24 s, 49 s and 61 s on two). The kit's deck runs in one process (``--mp=1``) on the rows with no TAP, so the no-TAP row study in its unit tests (``tests/test_tapless_rows.py``) and in the fault no_substrate_tie stays near 90 s of CPU together, against a bound of 3 CPU-minutes.

Against the budget
------------------

The plan's budget for the finished library is 115 CPU-minutes, and this run spends 5.3. Characterisation of the three cells at two corners takes 0.6 CPU-minutes of the 30 set aside for extraction and characterisation, and the inverter block 0.7 of its 8. The drawn checks, the abutment array and the routed check take about 1 CPU-minute of their 20. The unit tests and install take 1.3 CPU-minutes of their 4, of which the kit's DRC in the no-TAP row test is about half. The faults stage spends about 1 CPU-minute of its 10, which leaves room for the three faults of DFLAT_1. The spec rows of DFLAT_1 have not run yet.
