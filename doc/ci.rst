Continuous integration
======================

``.ci/run`` checks that the tools and the kit are present, installs the ``crivet`` package, and calls ``make test``, which runs the unit tests, builds the library, characterises it, routes the inverter block, runs the tests of the routed block and runs ``signoff run signoff/crivet.toml``. It prints the CPU and wall time of every stage and the pending list at the end. CI fails on SIGNOFF FAIL or SIGNOFF ERROR and passes on SIGNOFF OPEN or SIGNOFF PASS.

Stage times
-----------

Both runs were made from a fresh clone with an empty HOME, the first on commit b67f210 with all 8 cores of the machine, the second on commit da11c50, which changes only a helper of ``crivet margin`` and the README, held to two cores with ``taskset -c 0,1``. CPU is user plus system time of the stage and everything it started. Both ended in SIGNOFF OPEN with 803 unit tests passed and exit 0.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall, 8 cores (s)
     - CPU, 8 cores (s)
     - Wall, 2 cores (s)
     - CPU, 2 cores (s)
   * - install
     - 9.3
     - 9.1
     - 13.0
     - 12.3
   * - unit tests
     - 138.2
     - 204.7
     - 176.1
     - 216.1
   * - library (devices, layouts, LEF of 4 cells)
     - 6.9
     - 6.9
     - 8.6
     - 8.6
   * - lib (extraction and characterisation at typ and slow, Verilog, datasheets)
     - 8.6
     - 37.9
     - 20.4
     - 36.7
   * - block (synthesis, placement and routing of the inverter block)
     - 34.3
     - 37.1
     - 43.2
     - 45.5
   * - routed (tests of the routed block)
     - 0.9
     - 0.9
     - 1.2
     - 1.2
   * - signoff
     - 354.5
     - 2218.2
     - 1182.0
     - 2306.1
   * - whole run
     - 552.7
     - 2515.8
     - 1444.6
     - 2626.5

On two cores the kit's DRC of the four drawn cells took 114 s of wall time inside signoff, the abutment array 91 s, the routed check 158 s, the spec rows 1080 s and the faults 101 s (21 s, 34 s, 24 s, 289 s and 65 s on 8 cores). The logic and arcs checks ended with the spec rows, whose simulations they wait behind. The spec rows run the DFLAT_1 margin bench and the strike bench on the extracted netlist at typ and slow. The strike bench bisects the critical charge of 13 nodes, both senses and both stored values, at 5 hit times in the hold phase and 6 in the window after each of two histories, about 1110 ngspice runs at each corner, and takes most of signoff's CPU: the same search by ``crivet strike`` took 30.5 CPU-minutes for both corners. The faults stage plants the halved filter capacitor and the removed ring contact beside the no-TAP row study.

Against the budget
------------------

The plan's budget for the finished library is 115 CPU-minutes, and this run spends 43.8 on two cores and ends in 24.1 minutes there. Characterisation of the three characterised cells at two corners takes 0.6 CPU-minutes of the 30 set aside, and the inverter block 0.8 of its 8. Signoff as a whole takes 38.4 CPU-minutes, against the 20 set aside for the drawn checks, abutment and the routed check and the 40 for the spec rows and faults together. Its CPU was not split by check, but the strike bench alone takes about the 30 CPU-minutes that the plan sets for every spec row, before the reject row's 800 transients are added, which signoff/pending lists. The unit tests and install take 3.8 CPU-minutes, under their 4 (4.4 on commit 96b4c33).
