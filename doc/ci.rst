Continuous integration
======================

``.ci/run`` checks that the tools and the kit are present, installs the ``crivet`` package, and calls ``make test``, which runs the unit tests, builds the library, characterises it, routes the inverter block, runs the tests of the routed block and runs ``signoff run signoff/crivet.toml``. It prints the CPU and wall time of every stage and the pending list at the end. CI fails on SIGNOFF FAIL or SIGNOFF ERROR and passes on SIGNOFF OPEN or SIGNOFF PASS.

Stage times
-----------

Both runs were made from a fresh clone with an empty HOME, the first on commit b856321 with all 8 cores of the machine, the second on commit f115450, which changes only the DFLAT_1 datasheet, held to two cores with ``taskset -c 0,1``. CPU is user plus system time of the stage and everything it started. Both ended in SIGNOFF OPEN with 720 unit tests passed.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall, 8 cores (s)
     - CPU, 8 cores (s)
     - Wall, 2 cores (s)
     - CPU, 2 cores (s)
   * - install
     - 15.5
     - 15.0
     - 14.9
     - 14.3
   * - unit tests
     - 167.6
     - 223.9
     - 186.2
     - 210.8
   * - library (devices, layouts, LEF of 4 cells)
     - 10.2
     - 10.2
     - 10.0
     - 10.0
   * - lib (extraction and characterisation at typ and slow, Verilog, datasheets)
     - 11.8
     - 49.3
     - 25.3
     - 45.4
   * - block (synthesis, placement and routing of the inverter block)
     - 47.1
     - 49.2
     - 45.6
     - 46.8
   * - routed (tests of the routed block)
     - 1.1
     - 1.0
     - 1.1
     - 1.1
   * - signoff
     - 219.1
     - 1110.9
     - 548.8
     - 1066.6
   * - whole run
     - 472.3
     - 1459.4
     - 832.0
     - 1395.0

Inside signoff the kit's DRC of the four drawn cells took 20 s of wall time, the abutment array 51 s, the routed check 26 s, the spec rows 132 s and the faults 86 s on 8 cores (72 s, 89 s, 175 s, 437 s and 110 s on two). The spec rows run the DFLAT_1 margin bench and the strike bench on the extracted netlist at typ and slow. The strike bench bisects the critical charge of 13 nodes, both senses, both stored values, with CLK low and high, and takes most of signoff's CPU. The faults stage plants the halved filter capacitor and the removed ring contact beside the no-TAP row study. The unit tests grew by the filter theory, the margin and strike searches with their ngspice cases, the hardening deck's test layouts and the DFLAT_1 layout.

Against the budget
------------------

The plan's budget for the finished library is 115 CPU-minutes, and this run spends 23.3 on two cores and ends in 13.9 minutes there. Characterisation of the three characterised cells at two corners takes 0.8 CPU-minutes of the 30 set aside, and the inverter block 0.8 of its 8. Signoff as a whole takes 17.8 CPU-minutes, against the 20 set aside for the drawn checks, abutment and the routed check and the 40 for the spec rows and faults together. Its CPU was not split by check. The unit tests and install take 3.8 CPU-minutes of their 4, so the next tests need room made in the existing ones.
