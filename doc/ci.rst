Continuous integration
======================

``.ci/run`` checks that the tools and the kit are present, installs the ``crivet`` package, and calls ``make test``, which runs the unit tests, builds the library and runs ``signoff run signoff/crivet.toml``. It prints the CPU and wall time of every stage and the pending list at the end. CI fails on SIGNOFF FAIL or SIGNOFF ERROR and passes on SIGNOFF OPEN or SIGNOFF PASS.

Stage times
-----------

Both runs were made on commit 7736130 from a fresh clone with an empty HOME. The first used all 8 cores of the machine, the second was held to two cores with ``taskset -c 0,1``. CPU is user plus system time of the stage and everything it started. Both ended in SIGNOFF OPEN with 69 unit tests passed.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall, 8 cores (s)
     - CPU, 8 cores (s)
     - Wall, 2 cores (s)
     - CPU, 2 cores (s)
   * - install
     - 14.1
     - 13.8
     - 14.9
     - 14.3
   * - unit tests
     - 57.1
     - 60.3
     - 57.1
     - 58.0
   * - library (devices, layouts, LEF of 3 cells)
     - 1.5
     - 1.5
     - 1.9
     - 1.9
   * - signoff
     - 69.8
     - 118.1
     - 102.4
     - 129.5
   * - whole run
     - 142.5
     - 193.7
     - 176.4
     - 203.7

Inside signoff the kit's DRC of the three cells took 13 s of wall time, the abutment array 13 s and the faults 56 s on 8 cores (26 s, 32 s and 69 s on two). The kit's deck now runs in one process (``--mp=1``) on the rows with no TAP, which cut each run from about 160 s to about 30 s of CPU with no rule left out. On two cores the no-TAP row study took 32 s of CPU in its unit tests (``tests/test_tapless_rows.py``) and 58 s in the fault no_substrate_tie (``signoff run signoff/crivet.toml --only faults``), which runs it on a clean and on a faulted copy, so 90 s together against a bound of 3 CPU-minutes.

Against the budget
------------------

The plan's budget for the finished library is 115 CPU-minutes, and this run spends 3.4. The drawn checks of three cells take under 1 CPU-minute of the 20 set aside for them. The unit tests and install take 1.2 CPU-minutes of their 4, of which the kit's DRC in the no-TAP row test is about half. The faults stage spends about 1 CPU-minute of its 10, which leaves room for the three faults of DFLAT_1. Characterisation, the block and the spec rows have not run yet.
