Latch block
===========

The latch block (rtl/latch_block.v) is the routed demonstrator of the central cells until the core cells are drawn. It is a loadable shift register of 16 DFLAT_1 stages on alternate clock phases, so every stage takes its D from a stage whose window has closed.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 20 ns clock at 50% duty; odd stages open while it is high
   * - load
     - input
     - high: each odd stage takes its parallel input at the next rising edge of clk
   * - data0 to data7
     - input
     - parallel word, bit K into stage 2K+1
   * - serial_in
     - input
     - serial input of stage 1
   * - serial_out
     - output
     - stage 16, valid while clk is high

One INV_2 makes clk_bar, on which the even stages open while clk is low. A MUX2_1 in front of each odd stage selects the parallel bit while load is high and the even stage before it otherwise. The cells are instantiated by name, so synthesis keeps them and maps nothing onto DFLAT_1, which is dont_use. ``crivet phases`` finds no pair on one phase in the RTL or the routed netlist, and it reports the routed netlist with stage 2 moved onto clk (tests/routed/test_routed_block.py).

Timing
------

Inputs move 2 ns after clk falls, while every odd stage is closed, and serial_out is read 2 ns before clk rises (flow/constraint.sdc). That read lies inside stage 16's window, so serial_out is not filtered there; it holds the filtered value while clk is high. DFLAT_1 is a latch in the Liberty files, with setup and hold against its closing edge, and every stage's D changes while that stage is closed, so OpenSTA takes D up to the stage's opening edge and checks its hold against the closing edge before. A path from an odd stage to an even one is launched at the rising edge of clk, as the odd stage opens, and held against the same edge, at which the even stage closes. OpenSTA reads the routed netlist with its parasitics at each corner.

The figures below come from ``crivet block`` on commit 1328da8, and ``crivet block`` on commit bc7995f, with DFLAT_1's D to Q tables taken as the longest over the arrivals, gave the same ones. OpenSTA borrows no time at any stage at either corner, so that arc lies on no path of the block. The worst setup path at both corners runs from stage 16 to serial_out. The worst hold path runs from stage 1 to stage 2 at typ and from the input data1 through its MUX2_1 to stage 3 at slow.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst setup slack (ns)
     - Worst hold slack (ns)
     - max_slew and max_capacitance violations
   * - typ
     - 5.482
     - 1.788
     - 0
   * - slow
     - 4.154
     - 1.973
     - 0

clk_bar reaches the even stages 0.37 ns late at the slow corner, through the one clock inverter that drives all eight of them. The worst setup path checks by hand: stage 16 opens as clk falls at 10 ns and its clock arrives 0.37 ns later with a 0.166 ns slew. Its CLK to Q at slow into the port and the wire (22.2 fF) lies between 3.367 and 3.755 ns in the Liberty table (0.1 and 0.4 ns slew, 10 and 50 fF), 3.478 ns by linear interpolation, so serial_out settles at about 13.85 ns against the 18.0 ns that the 2 ns output delay leaves, 4.15 ns of slack against OpenSTA's 4.154 ns.

Floor plan and routing
----------------------

The block has eight rows of 340 sites. ``crivet block`` places TAP at both ends of every row and at most 40 µm apart, so that four DFLAT_1 fit between the taps of a row, and fills every empty site with FILL_1. The rails are the cells' own Metal1 rails, tied to TopMetal1 stripes every 32 µm that are the block's VDD and VSS pins, and signals use Metal2 to Metal5. The library has no buffer, so clk drives the eight odd stages and the clock inverter directly, and the inverter drives the eight even stages. The word and its controls enter on the left, serial_out leaves on the right and clk enters at the bottom (flow/pins.tcl).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - die
     - 172.8 × 71.4 µm
   * - cell area and utilisation of the core
     - 5117 µm², 55%
   * - cells
     - 16 DFLAT_1, 8 MUX2_1, 1 INV_2, 56 TAP, 1227 FILL_1
   * - wire length
     - 1804 µm

The stage times below come from CI on a fresh clone of commit d6e8853, held to two cores (``taskset -c 0,1``), with the 77-site DFLAT_1.

.. list-table::
   :header-rows: 1

   * - Flow stage
     - Wall (s)
     - CPU (s)
   * - synth
     - 7.6
     - 6.8
   * - floorplan
     - 6.1
     - 5.8
   * - place
     - 11.4
     - 8.0
   * - cts
     - 3.5
     - 3.0
   * - route
     - 227.6
     - 408.8
   * - finish
     - 11.6
     - 9.7
   * - gds
     - 7.7
     - 6.7

Pin access takes most of the routing stage (193 CPU-seconds in global routing and 200 again in detailed routing), because the 0.42 µm Metal2 tracks and the 0.48 µm site give each cell several offsets to the grid.

.. image:: block.png

The picture is made by ``klayout -zz -r doc/plots/cell_picture.py -rd gds=build/block/6_final.gds -rd cell=latch_block -rd out=doc/block.png`` from the run of commit 1328da8.

Simulation
----------

``tb/latch_block_tb.v`` loads 23 random words (seed 7) and shifts each one out, 207 cycles, with random data on the parallel inputs while they are not selected. ``model/latch_block.py`` writes the stimulus and compares every stage in every cycle with its own model. Icarus runs the bench on the routed netlist with the library's Verilog models and their specify delays (tests/routed/test_routed_block.py) and on the RTL (tests/test_latch_block.py), and no bit differs in either.
