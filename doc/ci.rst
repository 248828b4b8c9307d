Continuous integration
======================

``.ci/run`` checks that the tools and the kit are present, installs the ``crivet`` package, and calls ``make test``, which runs the unit tests, builds the library, characterises it, routes the latch block, runs the tests of the routed block and runs ``signoff run signoff/crivet.toml``. It prints the CPU and wall time of every stage and the pending list at the end. CI fails on SIGNOFF FAIL or SIGNOFF ERROR and passes on SIGNOFF OPEN or SIGNOFF PASS.

Stage times
-----------

The figures come from a fresh clone of commit 4107052 with an empty HOME, held to two cores with ``taskset -c 0,1``, while a second fresh clone of the same commit ran on the machine's other six cores (``taskset -c 2-7``). It ended in SIGNOFF OPEN with exit 0 after 97.4 minutes; the clone on six cores ended the same way after 43.5 minutes. CPU is user plus system time of the stage and everything it started.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall (s)
     - CPU (s)
   * - install
     - 13.0
     - 12.6
   * - unit tests (1097 tests)
     - 337.8
     - 433.6
   * - library (devices, layouts, LEF of 5 cells)
     - 10.3
     - 10.3
   * - lib (extraction and characterisation at typ and slow, Verilog, datasheets)
     - 2503.1
     - 4984.6
   * - block (synthesis, placement, routing and timing of the latch block)
     - 126.3
     - 217.0
   * - routed (tests of the routed block)
     - 3.5
     - 1.6
   * - signoff
     - 2851.0
     - 5645.4
   * - whole run
     - 5845.1
     - 11305.2

Characterisation runs 1232 ngspice decks for MUX2_1, 206 for INV_2 and about 180 for DFLAT_1 at each corner, because the combinational tables hold 17 slews by 12 loads. Of the stage's ngspice time, summed from the decks' logs, MUX2_1 took 62%, DFLAT_1 33% and INV_2 5%.

In signoff the spec check took 2644 s of wall time. Its longest benches, timed from their logs, are the strike bench, about 1205 s at each corner, and mux2_between, about 1000 s at each corner, which runs 1056 ngspice decks a corner; one of those decks takes 1.07 CPU-seconds alone on one core, so the row costs about 38 CPU-minutes for both corners. The strike bench bisects the critical charge of 16 nodes, both senses and both stored values, at 5 hit times in the hold phase and 6 in the window after each of two histories, 1306 ngspice runs at typ and 1321 at slow. The logic and arcs checks end with the spec rows, whose simulations they wait behind. The faults check plants the halved filter capacitor twice (for the margin row and for ``crivet mc``), the cut precharge (caught by ``crivet margin``) and the removed ring contact beside the no-TAP row study, and took 205 s.

Against the budget
------------------

The plan sets 115 CPU-minutes for the finished library and 60 minutes on two cores. The run above spends 188.4 CPU-minutes and 97.4 minutes, which signoff/pending lists.

.. list-table::
   :header-rows: 1

   * - Stage
     - Plan (CPU-min)
     - Run (CPU-min)
   * - install and unit tests
     - 4
     - 7.4
   * - devices and layouts
     - 3
     - 0.2
   * - extraction and characterisation, 2 corners
     - 30
     - 83.1
   * - block synthesis, placement and routing
     - 8
     - 3.6
   * - signoff: drawn checks, logic, liberty and arcs, spec rows, faults
     - 70
     - 94.1
   * - total
     - 115
     - 188.4

Characterisation overruns by the 17 by 12 tables of INV_2 and MUX2_1, which keep OpenSTA's lookup between the index points within 5% or 2 ps of ngspice, and by DFLAT_1's latch model, whose constraints against the closing edge are searched in windows of 5 and 40 ns. Since commit bc7995f its D to Q tables also take the longest delay over 72 ngspice runs of an 80 ns CLK high phase, which took 15.2 CPU-minutes of ngspice time in ``make lib`` on eight cores on that commit and are not in the figures above. Signoff overruns by the two rows that compare that lookup with ngspice at the middles of the index intervals, and the strike bench alone takes about the 30 CPU-minutes that the plan sets for every spec row.
