Continuous integration
======================

``.ci/run`` checks that the tools and the kit are present, installs the ``crivet`` package, and calls ``make test``, which runs the unit tests, builds the library, characterises it, routes the inverter block, runs the tests of the routed block and runs ``signoff run signoff/crivet.toml``. It prints the CPU and wall time of every stage and the pending list at the end. CI fails on SIGNOFF FAIL or SIGNOFF ERROR and passes on SIGNOFF OPEN or SIGNOFF PASS.

Stage times
-----------

Both runs were made from a fresh clone with an empty HOME, the first on commit 04b600b with all 8 cores of the machine, the second on commit 96b4c33, which changes only the DFLAT_1 datasheet, held to two cores with ``taskset -c 0,1``. CPU is user plus system time of the stage and everything it started. Both ended in SIGNOFF OPEN with 723 unit tests passed and exit 0.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall, 8 cores (s)
     - CPU, 8 cores (s)
     - Wall, 2 cores (s)
     - CPU, 2 cores (s)
   * - install
     - 17.3
     - 16.3
     - 15.3
     - 15.1
   * - unit tests
     - 208.6
     - 267.5
     - 215.0
     - 249.5
   * - library (devices, layouts, LEF of 4 cells)
     - 8.4
     - 8.4
     - 11.0
     - 11.0
   * - lib (extraction and characterisation at typ and slow, Verilog, datasheets)
     - 11.3
     - 48.9
     - 26.4
     - 48.3
   * - block (synthesis, placement and routing of the inverter block)
     - 45.5
     - 48.8
     - 43.5
     - 46.1
   * - routed (tests of the routed block)
     - 1.3
     - 1.3
     - 1.0
     - 1.0
   * - signoff
     - 248.7
     - 1246.6
     - 538.0
     - 1051.8
   * - whole run
     - 541.2
     - 1637.8
     - 850.3
     - 1422.9

Inside signoff the kit's DRC of the four drawn cells took 27 s of wall time, the abutment array 53 s, the routed check 30 s, the spec rows 146 s and the faults 101 s on 8 cores (50 s, 119 s, 91 s, 419 s and 118 s on two). The spec rows run the DFLAT_1 margin bench and the strike bench on the extracted netlist at typ and slow. The strike bench bisects the critical charge of 13 nodes, both senses, both stored values, with CLK low and high, and takes most of signoff's CPU. The faults stage plants the halved filter capacitor and the removed ring contact beside the no-TAP row study. The unit tests grew by the filter theory, the margin and strike searches with their ngspice cases, the hardening deck's test layouts and the DFLAT_1 layout.

Against the budget
------------------

The plan's budget for the finished library is 115 CPU-minutes, and this run spends 23.7 on two cores and ends in 14.2 minutes there. Characterisation of the three characterised cells at two corners takes 0.8 CPU-minutes of the 30 set aside, and the inverter block 0.8 of its 8. Signoff as a whole takes 17.5 CPU-minutes, against the 20 set aside for the drawn checks, abutment and the routed check and the 40 for the spec rows and faults together. Its CPU was not split by check. The unit tests and install take 4.4 CPU-minutes, over their 4 (3.8 on commit f115450). No test was cut to fit: the heaviest are the kit's latch-up deck on a tapless row (33 s), two margin cases on the DFLAT_1 schematic (18 s each) and the command-line tests that build a clone's library, where each build draws every device of DFLAT_1 again through Magic. Room for the next tests has to be made there.
