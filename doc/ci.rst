Continuous integration
======================

``.ci/run`` checks that the tools and the kit are present, installs the ``crivet`` package, and calls ``make test``, which runs the unit tests, builds the library and runs ``signoff run signoff/crivet.toml``. It prints the CPU and wall time of every stage and the pending list at the end. CI fails on SIGNOFF FAIL or SIGNOFF ERROR and passes on SIGNOFF OPEN or SIGNOFF PASS.

Stage times
-----------

Both runs were made on commit 67707dc from a fresh clone with an empty HOME. The first used all 8 cores of the machine, the second was held to two cores with ``taskset -c 0,1``. CPU is user plus system time of the stage and everything it started.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall, 8 cores (s)
     - CPU, 8 cores (s)
     - Wall, 2 cores (s)
     - CPU, 2 cores (s)
   * - install
     - 15.6
     - 15.1
     - 13.5
     - 13.3
   * - unit tests
     - 3.3
     - 3.2
     - 3.5
     - 3.5
   * - library (devices, layouts, LEF of 3 cells)
     - 2.0
     - 2.0
     - 1.8
     - 1.8
   * - signoff
     - 15.9
     - 65.3
     - 29.5
     - 54.5
   * - whole run
     - 36.9
     - 85.6
     - 48.3
     - 73.1

Inside signoff the kit's DRC of the three cells took 14 s of wall time and the abutment array 13 s on 8 cores (25 s and 28 s on two).

Against the budget
------------------

The plan's budget for the finished library is 115 CPU-minutes. This run spends about 1.4 CPU-minutes, of which the drawn checks of three cells are about 1 CPU-minute. That is within the 20 CPU-minutes set aside for the drawn checks of 11 cells and the routed block. Characterisation, the block and the spec rows have not run yet, so nothing here points past the budget.
