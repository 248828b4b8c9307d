Cells
=====

Every cell is drawn in the row template of doc/template.rst, 17 tracks tall inside the kit's DigiBnd marker, with thick-oxide devices (sg13_hv_nmos and sg13_hv_pmos, L = 0.45 µm). Each cell with devices carries its own substrate and n-well ties under the rails. The cells of the library are listed in cells/library.yaml. Each built cell has a datasheet in doc/cells/ with its figures at the typical and slow corners, written by ``crivet lib``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Sites
     - State
   * - TAP
     - substrate and n-well ties
     - 1
     - drawn, characterised, routed
   * - FILL_1
     - filler
     - 1
     - drawn, characterised, routed
   * - INV_2
     - Y = !A
     - 5
     - drawn, characterised, routed
   * - DFLAT_1
     - double-filter latch, Q takes the level that D held over the CLK high window
     - 82
     - drawn, characterised, routed
   * - MUX2_1
     - Y = S ? A1 : A0
     -
     - not built
   * - BUF_4
     - Y = A
     -
     - not built
   * - TIEHL
     - L_HI = 1, L_LO = 0
     -
     - not built
   * - FILL_4
     - filler
     - 4
     - not built
   * - XOR2_1
     - Y = A ^ B
     -
     - not built
   * - SLOWLAT_1
     - capacitor-loaded D latch
     -
     - not built
   * - DFFR_1
     - rising-edge flip-flop with active-low RESET_B and a double-filter master
     - over 40
     - not built

INV_2
-----

INV_2 has two fingers of each device, 1.0 µm of NMOS and 3.48 µm of PMOS per finger, the widest PMOS that the logic band holds. The PMOS width sets the switching threshold near VDD/2 at the typical corner, which the project's spec row inv2_switching_v holds within 5%. The gates are joined by a poly bar halfway between the device bands and contacted at the left source column. The input pin A lies over that contact, and the output pin Y widens the drain strap at the same height to the right edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - area
     - 17.136 µm²
     - ``signoff run signoff/crivet.toml`` (lvs figure INV_2.area_um2)
   * - pin width in x (A, Y)
     - 0.80 µm, 1.24 µm
     - build/lef/crivet.lef from ``crivet cells``
   * - gate area on A (ANTENNAGATEAREA)
     - 4.032 µm²
     - build/lef/crivet.lef from ``crivet cells``
   * - drain area on Y (ANTENNADIFFAREA)
     - 1.7024 µm²
     - build/lef/crivet.lef from ``crivet cells``
   * - switching threshold, typ
     - 1.645 V
     - ``signoff run signoff/crivet.toml`` (spec row inv2_switching_v on the extracted netlist)
   * - switching threshold, slow (VDD 3.0 V)
     - 1.535 V
     - ``signoff sim signoff/crivet.toml inv2_threshold --corner slow``

The runs were made on commit 7736130, the first as part of CI. The antenna areas agree with a hand calculation from the device sizes, 0.45 µm × (2.0 + 6.96) µm of gate and 0.38 µm × (1.0 + 3.48) µm of shared drain, where 0.38 µm is the generator's contacted poly pitch of 0.83 µm less the gate length (``tests/test_lef.py``).

Rules for the cells not built yet
---------------------------------

These rules come from the design review (doc/design_review.rst) and bind the cells when they are drawn.

DFLAT_1
   CLK and D each pass two inverters before the branches, so a slow edge at either pin moves the window or a pulse without eating into the filter, and a third clock inverter turns the quantizer's hold pull-downs on after the branches stop. Each filter line (SB, RB) has a weak PMOS keeper gated by the other line, so that a line left high in a long window is restored and separate short pulses do not add up. The keeper is chosen for the margin within two bounds: it fits its ring stacked over the precharge PMOS (L at most 2.0 µm at W = 0.3 µm), and two pulses stop adding up within 50 ns at the slow corner. Its margin bench includes a millisecond window with two separated 2.0 ns pulses at the slow corner. Both storage pairs, SB and RB and the quantizer's outputs SQ and RQ, sit in closed rings, and cell.yaml names them for the hardening deck. Q is valid only outside the cell's own window. Stages of DFLAT_1 alternate clock phases and the cell is kept out of mapping. Its Liberty times it as a latch with setup and hold against the closing edge, over windows up to 40 ns, and its Verilog model drives Q to x for a change of D inside that aperture. Gate contacts of ringed devices sit at the inner gate ends, with Wn at most 1.21 µm and Wp at most 2.66 µm per finger (doc/template.rst).

DFFR_1
   The master follows the DFLAT_1 rules, keepers included. Every storage node, the static slave included, withstands at least 100 fC (rise 20 ps, fall 200 ps) with CLK low and with CLK high, held by a project spec row. The cell may be up to 82 sites wide, the room between two taps at the 40 µm tap pitch.
