Design review
=============

The table holds every finding against the plan, with its fix and what covers it. Rows 1 to 9 are the review of the plan by three reviewers given only the specification and the plan. Rows T1 to T4 are the review of the template change that puts ties in every cell, by one reviewer given the specification, the plan and the change. Rows C1 to C4 are the cases of a second reading of the plan. Rows 10 to 12 are the findings of the plan's second review that bear on the template. Rows R1 to R8 are the review of the 17-track template inside DigiBnd, by one reviewer given the specification, the plan and the change, who drew trial ring cells and rows and ran the kit's DRC on them. Row F1 was found while the floor plan was redrawn, rows U1 to U3 by using the ``crivet`` command as a new user would and by a random draw of faults, and rows U4 to U8 by a second such use of the commands around DFLAT_1 on commit 53efaed. Rows L1 and L2 are the Liberty attributes that a review of the views found missing and a finding of the characterisation that MUX2_1 brought, and rows L3 and L4 were found while DFLAT_1 was characterised and when a path borrowed through it. Rows B1 and B2 were found while the inverter block was routed, and rows B3 to B5 while the latch block was. Rows 15, 16 and 18 are findings of the plan's second review that bear on the DFLAT_1 schematic and its faults, rows D1 and D2 were found by the cases of ``crivet margin`` and by ``crivet strike`` while it was sized, and rows D3 and D4 when it was drawn and extracted, and row D5 when its faults were planted again. Rows 19 to 28 are the review of the plan's third change, after the first DFLAT_1 layout, by one reviewer given only the specification and the plan, and rows D6 to D9 were found while DFLAT_1 was drawn again for it. Row M1 was found when the reject row was first measured. A row is open where the part that covers it is not built yet, and the part is named.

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
     - ``crivet margin --cases`` on the schematic: late data (t_late 2.05 to 2.12 ns, a change 0.25 ns later lost), a 12 ns window and a 1 ms window at three corners (doc/cells/DFLAT_1.rst); the logic item of DFLAT_1 at typ and slow on vectors that move D only while CLK is low (signoff/crivet.toml); tests/test_sequential.py (the setup and hold figures against the margin bench's own waveforms, D to Q against a written waveform); tests/test_hold.py; tests/test_borrow.py
   * - 2
     - A precharge phase shorter than the filter slope leaves a residue of the old value, and S was defined without the preceding cycle.
     - serious
     - S and the reject row start from the opposite stored value after exactly 5.0 ns of precharge, min_pulse_width low is 5.0 ns and the block clock is 20 ns at 50% duty.
     - dflat_s_margin on the schematic at typ and slow, and ``crivet margin`` at the fast corner, each case after a clean window that stores the opposite value and exactly 5.0 ns of precharge (crivet/margin.py, tests/test_margin.py); open: dflat_reject_yield bench
   * - 3
     - Sizing at the optimum u of equation 23 leaves no rejecting window at the fast corner, because the thick-oxide stack is a current source.
     - serious
     - Size for equation 18 at the fast corner (0.5 V left after D) and check equation 23 at the slow corner. The schematic leaves 0.98 V at the fast corner, and its equivalent u at the slow corner is 0.51 against the optimum 0.81 (doc/theory.rst).
     - ``crivet margin`` on the schematic of commit 053fc03: S 2.277 at typ, 2.277 at slow, 2.459 at fast; benches/dflat_sizing.py
   * - 4
     - SLOWLAT_1 sized for the critical charge alone rejects no pulse, so S and the area times setup goal have no value.
     - serious
     - Size its capacitor to reject D at its worst position at every corner, then check the critical charge, and make ``crivet margin`` fail when no window rejects.
     - open: slowlat_s_margin bench and the margin test with a latch that cannot reject
   * - 5
     - The CI budget was counted on 8 cores and overruns 60 minutes on 2.
     - serious
     - Budget of 115 CPU-minutes, seeded constraint searches, one ngspice run per reject sample, and stage times printed by CI.
     - ``.ci/run`` prints CPU and wall time per stage (doc/ci.rst); open: on two cores CI took 97.4 minutes and 188.4 CPU-minutes on commit 4107052 (signoff/pending, budget rows)
   * - 6
     - SB and RB are held only by the weak precharge PMOS in the hold phase, and 20 fF of filter capacitance is upset by 54 fC.
     - moderate
     - dflat_qcrit_fc covers every node whose hit changes the state, SB and RB included, and the filter capacitance is at least 45 fF per line at the slow corner.
     - each line carries 71.4 fF at the slow corner (benches/dflat_sizing.py); ``crivet strike`` on the schematic of commit 053fc03: SB and RB 143.3 fC at the slow corner, least of all nodes 128.6 fC (SQ, row D2); the dflat_strike bench for dflat_qcrit_fc
   * - 7
     - The height budget omitted pSD.j1, pSD.i1 and the gate contacts, and did not fit 18 tracks.
     - moderate
     - 19 tracks (7.98 µm) with the bands counted in full, superseded by row 10.
     - row 10
   * - 8
     - Verilog delays were written before the Liberty existed and the committed Liberty was overwritten, so the rebuilt check compared a file with itself.
     - moderate
     - Views are built into build/ and the build never writes the committed lef/crivet.lef, lib/*.lib or verilog/crivet.v. ``crivet lib`` writes build/verilog/crivet.v after the Liberty files, with its specify delays read from build/lib, and [[rebuilt]] pairs each committed view with its rebuilt counterpart.
     - rebuilt check of the LEF, both Liberty files and the Verilog; tests/test_verilog.py (a delay missing from the Liberty file fails)
   * - 9
     - The kit platform's config.mk fixes the site, tie and buffer cells and the latch map, so a design configuration cannot select CrivetSite.
     - moderate
     - The build writes its own platform folder from flow/platform.mk and points PLATFORM_DIR at it.
     - routed check of the inverter block; tests/test_block.py (a netlist with sg13g2_inv_1 fails, and so does one with inverters added by the flow)
   * - 10
     - Without DigiBnd the kit's analog NWell rules (0.62 µm) set the height at 19 tracks, so every cell was 11.8% larger than needed.
     - moderate
     - Every cell inside DigiBnd at 17 tracks (7.14 µm). Logic cells hold Wn ≤ 1.70 µm and Wp ≤ 3.48 µm per finger and ringed pairs Wn + Wp ≤ 3.87 µm. The generator's NWell is dropped, because it leaves an NW.b notch beside a neighbour (doc/kit_notes.rst).
     - signoff drc, abutment, lvs, pex and lef of TAP, FILL_1 and INV_2 at 7.14 µm (INV_2 17.136 µm²); ``tests/test_layout.py`` (DigiBnd covers every shape, the generated NWell is gone); ``tests/test_template.py`` (an overhang past DigiBnd is refused)
   * - 11
     - The LEF has no antenna data, so the router's antenna repair sees no gate on any input (INV_2's A has 4.03 µm² of gate).
     - moderate
     - ANTENNAGATEAREA on every input and ANTENNADIFFAREA on every output, measured on the layout's own connectivity from the pin's Metal1 label.
     - ``tests/test_lef.py`` (INV_2 against the device sizes, 4.032 and 1.7024 µm², and an input that reaches no gate)
   * - 12
     - A 0.63 µm pin serves the platform's 0.42 µm Metal2 grid but not the technology LEF's 0.48 µm pitch.
     - minor
     - Pins at least 0.69 µm wide in x, in the template and in the layout code.
     - ``tests/test_template.py`` and ``tests/test_layout.py`` (0.69 µm accepted, 0.685 µm refused)
   * - R1
     - The pSD over an inner p+ ring strip ends at 2.56 µm. A neighbour's band pSD starts at 2.68 µm and reaches 0.10 µm into the cell, so with the ring pSD 0.20 µm from the side edge the corner gap is 0.16 µm, under pSD.b (0.31 µm). A trial ring gave 20 pSD.b errors at 0.20 µm and 8 at 0.38 µm, and none at 0.39 µm.
     - serious
     - The side-edge table of doc/template.rst keeps such pSD 0.39 µm from the side edge. Taking the strip's pSD across to the neighbour's instead made a 0.23 µm neck (pSD.a).
     - open: signoff abutment of DFLAT_1
   * - R2
     - At the 0.11 µm Activ margin a neighbour's band pSD lies 0.01 µm from an n+ ring strip (pSD.d1 0.03 µm) and 0.08 µm from its contacts (Cnt.g1 0.09 µm). A trial ring gave 5 pSD.d1 and 35 Cnt.g1 errors.
     - moderate
     - Side-edge margins of 0.13 µm for n+ Activ in NWell and 0.19 µm for its contacts.
     - open: signoff abutment of DFLAT_1
   * - R3
     - The frame drew the band pSD across the whole cell, and a ringed cell cannot take it off its inner n+ strip by adding shapes. With it, a trial ring failed NW.c1.dig and pSD.b.
     - moderate
     - ``Cell.frame`` takes pSD cuts that are kept free of the band pSD.
     - ``tests/test_layout.py`` (test_psd_cut_leaves_the_band_free); open: signoff drc of DFLAT_1
   * - R4
     - The 0.69 µm pin width assumes the Via1 pad's endcaps lie along the track, which needs a pin 0.29 µm tall. A 0.69 × 0.26 µm pin missed a whole via on 54 of 1536 placements at the 0.42 µm pitch and 240 at 0.48 µm.
     - minor
     - Pins at least 0.29 µm tall (``pins.min_height_y``), in the template and in the layout code.
     - ``tests/test_template.py`` and ``tests/test_layout.py`` (0.29 µm accepted, 0.285 µm refused)
   * - R5
     - The side-edge row for p+ Activ in NWell (0.08 µm) read as an exception to the 0.11 µm Activ margin, and two such Activ across an edge would be 0.16 µm apart (Act.b 0.21 µm).
     - minor
     - The row is removed, and 0.11 µm holds for every Activ but the tie strips.
     - signoff abutment of every cell
   * - R6
     - The page said that the kit's deck fills holes in DigiBnd so that gaps do no harm. Only the maximal deck does so, and gaps fail anyway: one site on pSD.b, two sites on NW.b and TGO.e, three sites clean.
     - minor
     - The sentence is removed and the gap rule names NW.b.
     - open: routed check of a block whose rows are filled with FILL_1
   * - R7
     - NW.c1.dig, NW.d1.dig and NW.e1.dig exist only in the kit's maximal deck, which run_drc.py leaves out with ``--table`` or ``--disable_extra_rules``. The plan's name NW.f1.dig is not the kit's, which is NW.f1.digibnd.
     - minor
     - signoff's drc runs the maximal deck (its extra.log counts the .dig rules). The project's documents use the kit's names, and the plan now names NW.f1.digibnd in the main deck beside the three rules of the maximal deck.
     - signoff drc
   * - R8
     - The 0.15 µm reserve under the ringed PMOS has no reason. Without it Wp could be 2.81 µm, and a trial ring at that width was clean beside INV_2 and in a flipped row.
     - minor
     - The reserve is kept as the plan sets it and doc/template.rst says that ``rings.pmos_max`` can rise to 2.81 µm if DFLAT_1 needs it.
     - open: DFLAT_1 layout
   * - F1
     - In the floor plan the pSD over the inner p+ strip (to 2.56 µm) left 0.12 µm to the band pSD at 2.68 µm, under pSD.b, and the band pSD met the p+ ring's pSD at a corner where the two rings line up.
     - moderate
     - Inside the cell the strip's pSD runs up to 2.68 µm and merges, and the band pSD is cut back 0.34 µm past each PMOS ring.
     - doc/floorplan.py checks pSD.a and pSD.b on what it draws; open: DFLAT_1 layout
   * - U1
     - Used as a new user would, the installed ``crivet`` command built into the clone it was installed from, a template change followed by one cell's rebuild wrote a LEF with two heights and exited 0, a new cell folder was left out of the LEF without a word, an unknown template key was ignored, and a missing schematic, a read-only build folder or a broken layout script ended in a traceback.
     - moderate
     - The command finds the project by walking up to template.yaml, reads the cells from cells/library.yaml, stamps every layout with the template's digest, and builds into a staging folder that replaces build/ only when every cell and the LEF are done. Every failure is one line that names the file, with exit 1.
     - ``tests/test_cli.py``
   * - U2
     - Two survivors of a random draw of 12 single-line faults: without the time-out ``raise`` in benches/tapless_rows.py a time-out ended in an UnboundLocalError, and without its ``import shutil`` a second run into the same folder crashed. A build in which a layout write failed exited 0 with an empty cell list.
     - minor
     - Tests for each, and the build reads every layout back after writing it and needs every listed cell in the LEF.
     - ``tests/test_tapless_rows.py`` (test_deck_time_out_is_reported, test_second_run_drops_the_first_runs_reports); ``tests/test_cli.py`` (test_layout_that_is_not_written_fails, test_layout_write_error_fails)
   * - U3
     - The kit's DRC of the rows with no TAP took about 160 s of CPU a run with ``--mp=2``, so the fault no_substrate_tie used 6.5 of the 10 CPU-minutes budgeted for faults.
     - moderate
     - The deck runs in one process (``--mp=1``) with every rule, 28 s of CPU a run.
     - doc/ci.rst
   * - U4
     - ``crivet margin --extracted`` took a netlist cut to 60% of its lines (every device kept, 52 of 94 capacitors and both resistors gone) and printed S = 2.330 with exit 0, against 2.230 for the whole netlist. After ``crivet cell DFLAT_1`` on a changed layout it took the older netlist without a word, and so did ``crivet strike --extracted``.
     - serious
     - The extracted netlist is extracted again when it is missing, has no digest, or is older than the layout or the schematic, and one that differs from the digest written beside it at extraction is refused in one line that names it.
     - ``tests/test_netlists.py``; ``tests/test_cli.py`` (test_a_cut_extracted_netlist_is_refused)
   * - U5
     - Tracebacks: a failed ngspice run in ``crivet strike``, a read-only build folder in margin, strike and the hardening step of ``crivet check``, ``--corner ,`` (margin first removed its earlier search) and ``--jobs -1`` (``crivet lib`` first removed the earlier Liberty, Verilog and datasheets).
     - moderate
     - Arguments are checked before anything is removed, margin and strike write into NAME.partial and replace their earlier folder only after a whole run, and every failure is one line that names the file or value.
     - ``tests/test_cli.py`` (test_no_corner_keeps_the_earlier_run, test_jobs_below_one_fail_before_anything_is_removed, test_a_failing_ngspice_run_of_strike_keeps_the_earlier_report, test_read_only_build_folder_of_margin_and_strike); ``tests/test_hardening.py`` (test_read_only_build_folder_of_check)
   * - U6
     - Survivors of a random draw of 12 single-line faults of the package: without the line name in the keeper's recovery case ``--cases`` ended in a NameError, and without ``checks = data["checks"]`` ``crivet check`` ended in a NameError after signoff's verdict. Swapped arguments of strike's read were caught only by signoff.
     - minor
     - A test for each, and the report of signoff is read or the check fails. A latch in ngspice is struck at both values in both phases.
     - ``tests/test_margin.py`` (test_pulse_pair_watches_the_line_that_the_pulses_pull_down); ``tests/test_hardening.py`` (test_open_items_of_the_cell_at_the_chosen_corners, test_a_missing_or_garbled_report_fails); ``tests/test_strike.py`` (test_a_latch_keeps_each_value_and_is_upset_only_while_it_holds)
   * - U7
     - ``crivet strike`` took only ``--node all`` and printed nothing for over five minutes.
     - minor
     - ``--node`` takes a list of nodes, and progress is printed by count of searches.
     - ``tests/test_cli.py`` (test_strike_on_named_nodes_prints_its_progress, test_strike_on_a_node_the_cell_lacks_fails)
   * - U8
     - A non-editable ``pip install .`` left setuptools' build/lib/crivet/ and build/bdist.* beside the Liberty files, and the package had one import circle (block and cli).
     - minor
     - setuptools builds into .setuptools/ (setup.cfg), and the layout build lives in crivet/library.py below the command.
     - ``tests/test_cli.py`` (test_installed_command_builds_the_users_clone, test_the_command_is_the_top_layer_of_a_package_without_import_circles)
   * - L1
     - The Liberty files had no pg_pin groups, no voltage_map and no default_max_capacitance, so a flow with 1.2 V and 3.3 V cells could not see which supply a cell needs, and the load index ended at 0.2 pF, below what a BUF_4 will drive. An arc whose sense depends on the other inputs (MUX2_1's S to Y) would have been one non_unate group.
     - moderate
     - pg_pin VDD and VSS in every cell with related pins on every signal pin, voltage_map at the corner's supply, loads up to 1 pF with max_capacitance at the last index, slews up to 10 ns above the slowest output slew at 1 pF, and one timing group per sense with the `when` that its side states share.
     - ``tests/test_liberty.py`` (test_every_cell_has_its_supplies_and_the_header_its_voltages, test_timing_and_power_groups_carry_their_when, test_max_capacitance_must_be_a_characterised_load); ``tests/test_lib.py`` (test_an_arc_is_split_by_the_sense_its_side_states_give); signoff liberty and arcs
   * - L2
     - At 10 ns input slews a time step taken from the input slew was up to 11% off on MUX2_1's S to Y, because the output edge behind the select inverter stays about 50 ps fast, and some delays at light loads are negative.
     - minor
     - A run whose step is coarser than a tenth of its faster output edge is run again with a finer step, and a delay down to minus half the input ramp is taken.
     - ``tests/test_lib.py`` (test_a_fast_output_is_run_again_with_a_finer_step, test_a_delay_may_be_negative_up_to_the_start_of_the_input_edge); signoff arcs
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
     - Gate contacts sit at the inner ends and the ring widths are stated in template.yaml (Wn at most 1.21 µm, Wp at most 2.66 µm per finger at 17 tracks).
     - open: DFLAT_1 layout
   * - T4
     - Shapes near a side edge need margins for abutment, and an unfilled gap of one or two sites breaks pSD.b and TGO.e.
     - minor
     - The side margins are listed in doc/template.rst, and the flow fills every gap with FILL_1 and FILL_4.
     - abutment check for the cells built; routed check of the inverter block, whose rows are filled with FILL_1; open: FILL_4
   * - C1
     - In a long evaluation window nothing restores the undischarged line, so separate short pulses add up. At the slow corner one 2.0 ns pulse left RB of a study latch at 0.64 V and a second 50 µs later at 0.03 V, and Q came out wrong. Leakage alone over 10 ms pulled the floating line up, not down, at the slow corner.
     - serious
     - Each filter line of DFLAT_1 and of the DFFR_1 master gets a weak PMOS keeper gated by the other line, and the margin bench gets a case with a millisecond window and two separated pulses at the slow corner.
     - benches/review/case1_two_pulses.sp; case (b) of ``crivet margin --cases``: the DFLAT_1 schematic stores both values through a 1 ms window with pulses 50 µs apart at the slow corner; open: DFFR_1 margin bench
   * - C2
     - DFLAT_1 stages on one clock phase race, because Q follows D inside the window. In a study pair at the typical corner Q1 rose 1.31 ns after the opening edge and the second stage stored 1 where it should have kept 0, while the flip-flop model and timing analysis pass it.
     - serious
     - DFLAT_1 stages alternate clock phases, the cell is kept out of flip-flop mapping (dont_use), and the Verilog model and a timing check flag any change of D between the opening and closing edges.
     - benches/review/case2_chain.sp; tests/test_pairs.py (Icarus: the same-phase pair passes D through in one cycle and the two-phase pair matches its RTL; OpenSTA times a direct same-phase pair as latches that borrow time and meets the second stage's setup and hold, as the transistors take its value too, and through the longest D to Q misses the path on to q by 0.95 ns, which the transistors meet, a listed miss); ``crivet phases``; open: the routed latch block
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
   * - B1
     - The flow's tapcell step leaves 39.84 µm from the start of a row to its first TAP, so the row ends lie past half a tap pitch from any TAP.
     - minor
     - TAP also closes both ends of every row, and flow/tap_check.tcl stops the flow where a point of a row lies more than half the template's tap pitch from a TAP.
     - tests/test_block.py (taps at most one pitch apart; a removed TAP stops the flow)
   * - B2
     - The flow calls repair_design and clock_tree_synthesis whatever its configuration says, and both stop in a library with no buffer. Naming INV_2 as the buffer would invert every net it is put on.
     - moderate
     - The flow's own variables skip port buffering, timing repair, tie and antenna repair, flow/no_buffer.tcl stands in for the two calls, and ``crivet block`` fails when the routed netlist connects other instances or pins than its source netlist (now rtl/latch_block.v).
     - tests/test_block.py (a netlist with two added inverters fails); tests/routed/test_routed_block.py on every build
   * - B3
     - The CTS stage calls repair_clock_inverters, which copied the latch block's clock inverter once per even stage, so the routed netlist held 8 instances that rtl/latch_block.v does not.
     - moderate
     - flow/no_buffer.tcl stands in for repair_clock_inverters too, and the one INV_2 drives the eight even stages (0.96 ns of clock network delay at the slow corner).
     - ``crivet block``'s comparison of the routed netlist with rtl/latch_block.v; tests/routed/test_routed_block.py
   * - B4
     - The power grid drops a Via1 array on each rail where a TopMetal1 stripe crosses it, with Metal2 0.145 µm either side of the rail's centre, and DFLAT_1 ran CLKB on Metal2 0.12 µm from the VSS rail's centre. The router took the cell's Metal2 as its own and reported no violation, and signoff's routed LVS found CLKB shorted to VSS in 12 of the 16 stages of the latch block.
     - serious
     - Every cell keeps its Metal2 0.355 µm from both rails' centres (the pad and the 0.21 µm Metal2 spacing), ``crivet cell`` refuses a layout that does not, and DFLAT_1's CLKB is redrawn clear of the VSS rail.
     - tests/test_lef.py (Metal2 0.354 µm from the rail's centre refused, 0.356 µm taken); signoff's routed LVS of the latch block
   * - B5
     - Synthesis needs a driver cell for ABC and a tie cell for constants, and the platform named neither, so the latch block stopped in its first synthesis step.
     - minor
     - flow/platform.mk names INV_2 as ABC's driver and the plan's TIEHL as the tie cell, which is not drawn yet, so a design with a constant fails to link instead of floating a gate, and no buffer is inserted on pass-through wires.
     - the synthesis stage of ``crivet block`` on every build
   * - 15
     - The plan's Liberty and Verilog stored D at the falling edge, while Q follows a steady D from the opening edge, so a same-phase pair hides its race and a two-phase pair is flagged.
     - serious
     - Liberty stores D at the opening edge, the Verilog model takes late data within t_late and drives Q to x for a later change, and t_res stays below t_late.
     - case (c) and (d) of ``crivet margin --cases`` on the extracted netlist of commit c6cf59c: t_res 0.52 to 0.60 ns below t_late 2.31 to 2.36 ns at three corners; ``crivet phases`` on its cases (tests/test_phases.py); the DFLAT_1 Liberty and Verilog of ``crivet lib``, since row H1 a latch against the closing edge (tests/test_hold.py; tests/test_verilog.py: Icarus stores a change 4.45 ns before the closing edge and drives Q to x for one 4.43 ns before, with a setup of 4.44 ns)
   * - 16
     - A keeper of the correct line, turned on by the corrupted line after a pulse at the opening edge, fights the set branch at the fast corner.
     - serious
     - First the weakest keeper that restored a line within one window at the slow corner (0.3/0.5 µm), then, after rows 21 and 24, the weakest that fits its ring, 0.3/2.0 µm. At the fast corner it now sources 0.165 of the branch current.
     - case (a) of ``crivet margin --cases`` on the extracted netlist of commit c6cf59c: S of the opening-edge pulse alone 2.143 at the fast corner; the keeper sweep of benches/dflat_sizing.py
   * - 18
     - A keeper can restore a line whose precharge device is cut whenever the other line is low, which could hide the precharge_cut fault.
     - moderate
     - The fault is planted with the keepers in place and cuts XPR from RB. The logic check's 30 and 45 ns windows let the keeper restore RB, so the margin search, with 5.0 ns phases, must catch it: no window up to 6 times the pulse rejects.
     - [[fault]] dflat_precharge_cut (tests/faults/dflat_precharge_cut.patch), caught by ``crivet margin DFLAT_1 --corner typ --extracted`` in signoff's faults check
   * - L3
     - A transient that holds a state of DFLAT_1 for 30 ns gave leakage of up to 2 µA at the typical corner, because the measured average took in the next state's D edge, and with the edge left out it still fell from 240 to 16 pW as the hold grew from 0.2 to 5 µs, because a stack node left below ground by the clock edges settles over microseconds.
     - minor
     - ``crivet lib`` sets each state in a transient and takes the supply current from an operating point started from the levels that the transient left on Q and the storage nodes.
     - signoff's arcs check of DFLAT_1's leakage states at typ and slow; tests/test_sequential.py (a state that comes out wrong at DC fails)
   * - L4
     - D arriving earlier in a long window reaches Q up to 15.5 ns after DFLAT_1's D to Q, taken at the setup.
     - serious
     - D to Q takes the longest over arrivals in an 80 ns CLK high phase.
     - tests/test_borrow.py
   * - D1
     - With quantizer pull-downs of 0.3/0.8 µm, a 2.0 ns pulse after a 1 was stored dipped RB far enough to flip RQ for a moment, and Q fell to 0.50 V at the fast corner, although the stored value came back.
     - moderate
     - Quantizer pull-downs of 0.3/0.5 µm and then a 0.5 µm output NMOS kept Q up after extraction, each at a cost in S or in drive. Row 26 ended the question: Q is valid only outside its own window, the disturbance is a figure of the datasheet, and the output NMOS is 1.0 µm again. After extraction on commit c6cf59c a pulse 10 ns after a stored 1 takes Q to ground for 5.06 ns at typ, 3.01 ns at slow and 6.20 ns at fast, and the stored value is right.
     - the steady case of ``crivet margin --cases``
   * - D2
     - In the first schematic the low node of the quantizer was held in the hold phase only by its weak series pull-downs (0.3/0.5 µm), so a hit pulling RQ up flipped the cell at 91.2 fC at the typical corner and 72.5 fC at the slow corner, under the 100 fC of dflat_qcrit_fc.
     - serious
     - Hold-phase pull-downs of 1.0/0.45 µm on SQ and RQ, switched by CLKB so the quantizer's threshold in the window is unchanged, with the stacks shortened to L = 0.7 µm and the keepers to 0.6 µm (0.5 µm since row D4) to win back S at the slow corner. Capacitors of 3 µm² on both nodes instead raised S at the slow corner to between 2.56 and 2.70. The least critical charge of the schematic of commit 053fc03 is 128.6 fC at the slow corner and 164.0 fC at the typical corner.
     - dflat_strike bench (dflat_qcrit_fc); ``crivet strike DFLAT_1``
   * - D3
     - The plan expected DFLAT_1 near 40 sites, but each 6.0/2.0 µm filter capacitor folds into four 1.5 µm NMOS fingers in the bottom row, so the cell is 77 sites (36.96 µm) with the PMOS band above the capacitors nearly empty.
     - minor
     - The capacitors are now three fingers (4.5/2.0 µm), sized again for equation 18 at the fast corner, and the band over them holds the output inverter and the Metal1 runs of the long nets. The ringed quantizer and the stacked keepers keep the cell at 77 sites.
     - drc and abutment of DFLAT_1; crivet cell's width check; goal dflat_area_setup_gain, open until SLOWLAT_1 exists
   * - D4
     - After extraction S at the slow corner rose from 2.424 to 2.910. RB carried 15.2 fF of wiring against 9.8 fF on SB, and 6.6 fF of it coupled to CLK, whose Metal2 track ran beside RB across the cell, so the opening edge lifted RB above VDD and the line needed longer to fall.
     - serious
     - A VDD shield track between RB and CLK (RB–CLK 0.5 fF), SB and DB moved off the lines: S at the slow corner 2.717. The worst slow cases were pulses at and just after the opening edge: the quantizer still held the old value when the window closed, so the hold devices kept it. Trimming the filter capacitors on the extracted netlist traded the slow corner against the fast one, but wider line-gated pull-ups helped both, because the quantizer then flips at a higher line voltage, inside the window. A second pull-up of 6.8/0.45 µm beside each of XP1A and XP2A (9.8 µm in all), drawn over the filter capacitors, and keepers shortened to 0.3/0.5 µm to restore the heavier lines in one window (row 16), give S 2.230 at typ, 2.441 at slow and 2.418 at fast after extraction, and 2.277, 2.289 and 2.459 on the schematic (commit 4afe4b3); with the narrow output NMOS of row D1, 2.230, 2.436 and 2.418 after extraction and 2.277, 2.277 and 2.459 on the schematic (commit 053fc03). RB still carries 16.1 fF of wiring against 11.9 fF on SB, and RQ couples 3.2 fF to CLK.
     - dflat_s_margin on the extracted netlist at typ and slow; ``crivet margin --extracted`` at the fast corner
   * - D5
     - The fault patch that halves the set filter capacitor drew its fingers half as tall from the bottom, so their gates no longer reached the line's poly bar: the patched layout failed lvs, and the fault would have been caught by a broken netlist rather than by S.
     - moderate
     - The patched capacitor keeps its top edge, so the patched copy passes lvs. On the first layout S after extraction rose to 2.910 at typ and 2.717 at slow (a patched copy of commit ec16697). For the redrawn cell see row D6.
     - [[fault]] dflat_half_filter_cap, which expects spec:dflat_s_margin to fail
   * - 19
     - The quantizer's outputs SQ and RQ hold the stored value while CLK is low, but none of their diffusions lay inside a ring, and their drains shared one PMOS Activ 1.28 µm apart. SQ was the cell's weakest node, and the hardening deck checked only SB and RB.
     - serious
     - Both storage pairs sit in closed Activ and Metal1 rings. cells/DFLAT_1/cell.yaml names SB, RB, SQ and RQ, and the deck checks that every source and drain diffusion on them lies in a hole of a closed Activ ring of the other type and of a closed Metal1 ring over it. On the first layout the deck now fails 8 of 14 such diffusions, and on commit c6cf59c it passes 16 of 16. SQ and RQ still share the quantizer's PMOS row inside its ring.
     - the hardening deck, with a storage diffusion outside its ring and one 0.21 µm inside it, an open Metal1 ring, a PMOS pair in a p+ ring and shared SB and RB drains (tests/test_hardening.py); [[fault]] dflat_ring_contact
   * - 20
     - The critical charge was taken at one time in each phase. At the slow corner after extraction SQ pulled up with a stored 0 upset at 125.2 fC when hit 3.0 or 4.5 ns into the hold phase, against the 139.5 fC reported at 2.0 ns.
     - moderate
     - ``crivet strike`` hits at 0.5, 1.0, 2.0, 3.0 and 4.5 ns into the hold phase and at 0.5, 1.0, 1.5, 2.0, 3.0 and 4.7 ns into the window, and takes the least over them with the time that gave it. On the layout of commit c6cf59c the hold phase's least at the slow corner is 121.9 fC (SQ pulled up, 3.0 ns in), and dflat_strike takes the least over every time of both phases, 109.4 fC at slow and 168.5 fC at typ.
     - dflat_strike (dflat_qcrit_fc); ``crivet strike DFLAT_1``; tests/test_strike.py (the least over times in both orders, a time outside its phase refused)
   * - 21
     - The one-window restore rule set the keepers at 0.3/0.5 µm. S after extraction was 2.436 at the slow corner, and ten mismatch samples there gave 2.428 to 2.492, so the reject-yield row had almost no room, while the strong keeper bought no hardness.
     - serious
     - The keeper is chosen for the margin between its ring and its recovery bound: 0.3/2.0 µm, recovery 9.4 ns at the slow corner, the 1 ms case correct. With the smaller capacitors and the compact quantizer of row 28, S after extraction is 2.102 at typ, 2.166 at slow and 2.160 at fast (commit c6cf59c), under the design target of 2.30.
     - dflat_s_margin at typ and slow; ``crivet margin --extracted`` at three corners; the keeper sweep of benches/dflat_sizing.py
   * - 22
     - The precharge ramps the lines back at the filter slope, so the first layout needed most of the CLK low phase: 3.93 ns for a stored 0 and 3.61 ns for a 1 at the slow corner after extraction. The datasheet stated no minimum.
     - moderate
     - min_pulse_width low stays 5.0 ns, because S is measured after 5.0 ns of precharge. With the weaker keepers the redrawn cell stores D after 0.2 ns of CLK low, the shortest the bench drives, because the keeper of the old line restores it during the next window, and Q holds D at the closing edge after 1.55 ns at typ, 2.26 ns at slow and 0.95 ns at fast (commit c6cf59c, extracted). The datasheet states both.
     - the case "low" of ``crivet margin --cases``; tests/test_margin.py (the least CLK low against direct runs either side of it)
   * - 23
     - The phase check covered DFLAT_1 endpoints only, while DFFR_1's master evaluates while CLK is low, so a DFLAT_1 on the inverted clock feeding it races like a same-phase pair.
     - serious
     - Each sequential cell's cell.yaml names the phase of its window, and the phase check reports every filtering stage fed from the same phase.
     - ``crivet phases`` (tests/test_phases.py: a same-phase pair and one on a clock through two inverters reported, a two-phase pair passing, a low window on the inverted clock reported); tests/test_pairs.py (a long path between same-phase stages fails OpenSTA's setup and is reported by ``crivet phases``); open: the DFFR_1 pair
   * - 24
     - The keeper rule of row 21 alone picks about L = 10 µm, which does not fit its ring, and the recovery search stopped at 40 ns.
     - serious
     - The keeper also fits its ring stacked over the precharge PMOS (L at most 2.0 µm at W = 0.3 µm, an Activ of 2.68 µm in a 3.11 µm interior), and the recovery search reaches 60 ns against the bound of 50 ns.
     - the recovery case of ``crivet margin --cases``; tests/test_margin.py (a recovery of 55 ns found, one past 60 ns refused); drc of DFLAT_1
   * - 25
     - Ringing the quantizer and 2.0 µm keepers beside the precharge PMOS would take DFLAT_1 past the 82 sites that fit between taps, and pull-ups of 3.4 µm per finger exceed the ring's 2.66 µm.
     - moderate
     - The keeper is stacked over the precharge PMOS, the capacitors are a quarter smaller, the pull-ups are one row of 2.45 µm fingers and the output inverter sits over the reset capacitor, so the cell stays 77 sites and the tap pitch stays 40 µm.
     - crivet cell's width check; drc and abutment of DFLAT_1
   * - 26
     - A weaker keeper lets a rejected pulse after the decision move Q longer inside the window (at L = 2.0 µm on the schematic 0.49, 4.56 and 5.84 ns at slow, typ and fast).
     - moderate
     - Q of DFLAT_1 is valid only outside its own window, and the datasheet states the disturbance. After extraction on commit c6cf59c Q goes to ground for 5.06, 3.01 and 6.20 ns at typ, slow and fast after a stored 1 and does not move after a stored 0.
     - the steady case of ``crivet margin --cases``
   * - 27
     - The strike bench's window hits followed a window that stored the same value, while the margin bench starts from the opposite one. From the opposite value a hit on a line 0.5 ns into the window needed 159.6 fC instead of 173.1 fC at the slow corner.
     - minor
     - Window hits follow both a window that stored the same value and one that stored the opposite value. The overturning window gave the least at slow: 109.4 fC on RB pulled up 2.0 ns in, which keeps the old value. The listed window times missed it until 1.5 and 2.0 ns were added after a probe between 1.0 and 3.0 ns.
     - ``crivet strike DFLAT_1``; tests/test_strike.py
   * - 28
     - Extraction cost S at the slow corner mostly through the quantizer's outputs: with 2.0 µm keepers the first layout gave 2.400, and 2.266 with the wiring on SQ and RQ removed from its netlist.
     - moderate
     - The quantizer is drawn compact in its own rings, SQ and RQ short and away from CLK and DB. After extraction SQ and RQ carry 6.2 and 7.5 fF of wiring (10.2 fF on RQ before), and S at the slow corner is 2.166.
     - dflat_s_margin after extraction
   * - D6
     - With the redrawn cell the planted fault dflat_half_filter_cap no longer breaks dflat_s_margin. A patched copy of commit 2000988 gives S after extraction of 2.312 at typ and 2.383 at slow, and 2.348, 2.465 and 2.154 on the schematic, all under 2.5, so signoff's faults check reports the fault as not caught.
     - moderate
     - None in the design, which is not weakened so that a fault gets caught. A quarter-size capacitor would be caught (2.664 at slow on the schematic), so the plan's fault table needs a fault that the margin row can see. Listed in signoff/pending.
     - [[fault]] dflat_half_filter_cap, a listed miss; [[fault]] dflat_half_filter_cap_mc, the second catch through ``crivet mc DFLAT_1 -n 20 --corner typ --window 5n``, also a listed miss, because the 5.0 ns window rejects D in all 20 samples of a patched copy of commit d6e8853
   * - M1
     - The first reject bench printed only rejected = 1 or 0. Every sample gave the same count, and signoff would not take the yield row as measured, because nothing showed that mismatch acted on the samples.
     - minor
     - The bench also prints discrimination_v, the least difference between SB and RB at a closing edge, which spreads with mismatch (0.448 to 0.540 V at typ and 0.258 to 0.334 V at slow over 100 samples).
     - spec:dflat_reject_yield; tests/test_mc.py (a stuck latch prints rejected = 0 with its lines 3.3 V the wrong way round)
   * - D7
     - On the schematic at the fast corner the width search's first pulse, 0.2 ns with 0.1 ns edges, stopped ngspice on a too small time step at the bare DB node, so ``crivet margin --compare`` failed.
     - minor
     - The width search starts from a flat-topped pulse of 0.5 ns.
     - ``crivet margin --compare`` on the schematic at three corners (commit 6269334)
   * - D8
     - A first version of the redrawn cell ran CLK over the quantizer on a Metal2 track between the RB and SB tracks. After extraction CLK coupled 4.5 fF to SB and 3.5 fF to RB, and S at the slow corner was 2.230, against 2.172 with those couplings removed from its netlist (study runs, not committed).
     - moderate
     - CLK crosses the quantizer on the highest track beside the VDD rail with DB between it and the lines, and the line and CLK runs go on Metal1 over the capacitors: S at the slow corner 2.166 (commit c6cf59c).
     - dflat_s_margin after extraction
   * - D9
     - The redrawn cell with its long runs on Metal2 left 6 of 89 vertical Metal2 tracks free over the cell, fewer than the 8 of the first layout.
     - minor
     - The long runs cross the capacitors on Metal1 and hop to Metal2 only at their ends: 24 of 89 free (22 of 88 to 24 of 88 over the offsets to the site grid).
     - ``python3 benches/free_tracks.py DFLAT_1``; tests/test_free_tracks.py
   * - S1
     - With CLK or D edges of 2 ns, the Liberty's max_transition, the 5.0 ns window stored a 2.0 ns pulse.
     - serious
     - Both inputs pass two inverters before the branches (82 sites).
     - dflat_slew_reject
   * - H1
     - A hold of 5.0 ns from the opening edge met D changes that overturn a longer CLK high phase.
     - serious
     - A latch model, with setup and hold against the closing edge over windows up to 40 ns.
     - tests/test_hold.py
   * - G1
     - Between the 5 × 5 index points OpenSTA's lookup missed ngspice by up to 19% on INV_2 and 39 ps on MUX2_1's near-zero delays.
     - moderate
     - 17 slews and 12 loads, in steps of 1 ns or less above 1 ns.
     - inv2_tables_between, mux2_tables_between

The study figures of rows C1 to C3 come from the decks in benches/review/ run with ngspice 45 on commit 96cf8d3. The study latch is a rough schematic with ideal 45 fF filter capacitors and minimum branch devices, not the DFLAT_1 design, so its figures show the mechanism and not the cell's margins.
