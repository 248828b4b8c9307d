Continuous integration
======================

``.ci/run`` checks that the tools and the kit are present, installs the ``crivet`` package, and calls ``make test``, which runs the unit tests, builds the library and runs ``signoff run signoff/crivet.toml``. It prints the CPU and wall time of every stage and the pending list at the end. CI fails on SIGNOFF FAIL or SIGNOFF ERROR and passes on SIGNOFF OPEN or SIGNOFF PASS.

Stage times
-----------

Both runs were made on commit ad1cbb8 from a fresh clone with an empty HOME. The first used all 8 cores of the machine, the second was held to two cores with ``taskset -c 0,1``. CPU is user plus system time of the stage and everything it started.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall, 8 cores (s)
     - CPU, 8 cores (s)
     - Wall, 2 cores (s)
     - CPU, 2 cores (s)
   * - install
     - 13.6
     - 13.3
     - 14.7
     - 14.2
   * - unit tests
     - 106.1
     - 206.6
     - 118.4
     - 222.4
   * - library (devices, layouts, LEF of 3 cells)
     - 1.6
     - 1.6
     - 2.2
     - 2.2
   * - signoff
     - 222.7
     - 472.7
     - 231.2
     - 443.2
   * - whole run
     - 344.0
     - 694.3
     - 366.5
     - 682.0

Inside signoff the kit's DRC of the three cells took 13 s of wall time, the abutment array 13 s and the faults 208 s on 8 cores (26 s, 28 s and 202 s on two). Nearly all of the unit tests' time and of the faults' time is the kit's DRC of rows with no TAP (benches/tapless_rows.py), run once by ``tests/test_tapless_rows.py`` and twice by the fault no_substrate_tie. Each run of the kit's deck takes about 100 s, most of it in the extra rules, which run on one core and hold LU.a.

Against the budget
------------------

The plan's budget for the finished library is 115 CPU-minutes, and this run spends 11.6. The drawn checks of three cells take about 1 CPU-minute of the 20 set aside for them. The unit tests and install take 3.7 CPU-minutes of their 4, which leaves little room for the tests still to come. The faults stage points past its share: the one fault takes about 6.5 of the 10 CPU-minutes budgeted for all faults, so the three faults of DFLAT_1 will not fit beside it unless the tapless-row test is made cheaper. Characterisation, the block and the spec rows have not run yet.
