Design review
=============

The table holds every finding against the plan, with its fix and what covers it. Rows 1 to 9 are the review of the plan by three reviewers given only the specification and the plan. Rows T1 to T4 are the review of the template change that puts ties in every cell, by one reviewer given the specification, the plan and the change. Rows C1 to C4 are the cases of a second reading of the plan. A row is open where the part that covers it is not built yet, and the part is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - DFLAT_1 modelled as a transparent latch with a closing-edge setup stores the wrong value for late data and long windows.
     - serious
     - Liberty stores D at the closing edge, setup is against the opening edge and hold against the closing edge, vectors move D only while CLK is low, and the margin bench judges window, setup and hold.
     - open: DFLAT_1 Liberty, logic item and margin bench cases for late arrival and a long window
   * - 2
     - A precharge phase shorter than the filter slope leaves a residue of the old value, and S was defined without the preceding cycle.
     - serious
     - S and the reject row start from the opposite stored value after exactly 5.0 ns of precharge, min_pulse_width low is 5.0 ns and the block clock is 20 ns at 50% duty.
     - open: dflat_s_margin and dflat_reject_yield benches
   * - 3
     - Sizing at the optimum u of equation 23 leaves no rejecting window at the fast corner, because the thick-oxide stack is a current source.
     - serious
     - Size for equation 18 at the fast corner (0.5 V left after D) and check equation 23 at the slow corner.
     - open: ``crivet margin`` at slow, typical and fast
   * - 4
     - SLOWLAT_1 sized for the critical charge alone rejects no pulse, so S and the area times setup goal have no value.
     - serious
     - Size its capacitor to reject D at its worst position at every corner, then check the critical charge, and make ``crivet margin`` fail when no window rejects.
     - open: slowlat_s_margin bench and the margin test with a latch that cannot reject
   * - 5
     - The CI budget was counted on 8 cores and overruns 60 minutes on 2.
     - serious
     - Budget of 115 CPU-minutes, seeded constraint searches, one ngspice run per reject sample, and stage times printed by CI.
     - ``.ci/run`` prints CPU and wall time per stage (doc/ci.rst); the whole chain is open until characterisation exists
   * - 6
     - SB and RB are held only by the weak precharge PMOS in the hold phase, and 20 fF of filter capacitance is upset by 54 fC.
     - moderate
     - dflat_qcrit_fc covers every node whose hit changes the state, SB and RB included, and the filter capacitance is at least 45 fF per line at the slow corner.
     - open: dflat_strike bench
   * - 7
     - The height budget omitted pSD.j1, pSD.i1 and the gate contacts, and did not fit 18 tracks.
     - moderate
     - 19 tracks (7.98 µm) with the bands of doc/template.rst.
     - kit DRC (signoff drc and abutment) of TAP, FILL_1 and INV_2; the DFLAT_1 floor plan in doc/template.rst
   * - 8
     - Verilog delays were written before the Liberty existed and the committed Liberty was overwritten, so the rebuilt check compared a file with itself.
     - moderate
     - Views are built into build/, the committed lef/crivet.lef is never written by the build, and [[rebuilt]] pairs it with build/lef/crivet.lef.
     - rebuilt check for the LEF; open for Liberty and Verilog
   * - 9
     - The kit platform's config.mk fixes the site, tie and buffer cells and the latch map, so a design configuration cannot select CrivetSite.
     - moderate
     - The build writes its own platform folder from flow/platform.mk and points PLATFORM_DIR at it.
     - open: routed check and the test that the routed netlist holds only Crivet cells
   * - T1
     - A tap pitch kept at 20 µm until a wider cell exists never lets such a cell be built, because the generator refuses any cell over 19.52 µm.
     - serious
     - The tap pitch is 40 µm now (83 sites, so cells up to 82 sites fit) since every cell carries its own ties and the pitch no longer guards latch-up.
     - ``tests/test_template.py`` (a width just inside and just past the room between taps)
   * - T2
     - A VSS pSD strip flush with the side edges breaks pSD.c1, and with a 0.10 µm overhang a one-site cell breaks pSD.k (0.2448 µm²).
     - moderate
     - The VSS pSD strip runs 0.18 µm past each side edge (0.30 µm² in a one-site cell).
     - signoff drc and abutment of TAP, FILL_1 and INV_2 in rows; a one-site cell with no neighbour on either side is not run, and it never occurs in a row
   * - T3
     - The ringed NMOS band leaves no room for gate contacts at the outer gate ends.
     - minor
     - Gate contacts sit at the inner ends and the ring widths are stated in template.yaml (Wn at most 1.21 µm, Wp at most 2.74 µm per finger).
     - open: DFLAT_1 layout
   * - T4
     - Shapes near a side edge need margins for abutment, and an unfilled gap of one or two sites breaks pSD.b and TGO.e.
     - minor
     - The side margins are listed in doc/template.rst, and the flow fills every gap with FILL_1 and FILL_4.
     - abutment check for the cells built; open: routed block with fillers
   * - C1
     - In a long evaluation window nothing restores the undischarged line, so separate short pulses add up. At the slow corner one 2.0 ns pulse left RB of a study latch at 0.64 V and a second 50 µs later at 0.03 V, and Q came out wrong. Leakage alone over 10 ms pulled the floating line up, not down, at the slow corner.
     - serious
     - Each filter line of DFLAT_1 and of the DFFR_1 master gets a weak PMOS keeper gated by the other line, and the margin bench gets a case with a millisecond window and two separated pulses at the slow corner.
     - benches/review/case1_two_pulses.sp; open: DFLAT_1 and DFFR_1 margin benches
   * - C2
     - DFLAT_1 stages on one clock phase race, because Q follows D inside the window. In a study pair at the typical corner Q1 rose 1.31 ns after the opening edge and the second stage stored 1 where it should have kept 0, while the flip-flop model and timing analysis pass it.
     - serious
     - DFLAT_1 stages alternate clock phases, the cell is kept out of flip-flop mapping (dont_use), and the Verilog model and a timing check flag any change of D between the opening and closing edges.
     - benches/review/case2_chain.sp; open: DFLAT_1 Liberty and Verilog, the routed latch block
   * - C3
     - The static slave of DFFR_1 alone holds Q while CLK is low and has no critical-charge row. A study slave (Wn 0.5 µm, Wp 1.5 µm) flipped at 50 fC at the slow corner.
     - serious
     - A project row requires at least 100 fC over every DFFR_1 storage node with CLK low and with CLK high, and the slave is sized to meet it.
     - benches/review/case3_slave.sp; open: DFFR_1 and its strike row
   * - C4
     - With taps every 20 µm the free gap is 40 sites, and DFFR_1 is wider, so it has no legal row position.
     - serious
     - Every cell with devices carries a p+ tie strip under VSS and an n+ tie strip under VDD, and the tap pitch is set past the widest planned cell (row T1).
     - [[fault]] no_substrate_tie: benches/tapless_rows.py lays every cell with devices in rows past the tap pitch with no TAP and runs the kit's DRC, density aside; it passes on the library and catches LU.b when the p+ strip is taken out of the template (``tests/faults/template_no_substrate_tie.patch``); ``tests/test_tapless_rows.py`` and ``tests/test_template.py``

The study figures of rows C1 to C3 come from the decks in benches/review/ run with ngspice 45 on commit 96cf8d3. The study latch is a rough schematic with ideal 45 fF filter capacitors and minimum branch devices, not the DFLAT_1 design, so its figures show the mechanism and not the cell's margins.
