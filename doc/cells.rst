Cells
=====

Every cell is drawn in the row template of doc/template.rst with thick-oxide devices (sg13_hv_nmos and sg13_hv_pmos, L = 0.45 µm). Each cell with devices carries its own substrate and n-well ties under the rails.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Sites
     - State
   * - TAP
     - substrate and n-well ties
     - 1
     - drawn
   * - FILL_1
     - filler
     - 1
     - drawn
   * - INV_2
     - Y = !A
     - 5
     - drawn
   * - DFLAT_1
     - double-filter latch, Q takes the level that D held over the CLK high window
     - about 40
     - not built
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

INV_2 has two fingers of each device, 1.0 µm of NMOS and 3.6 µm of PMOS per finger. The PMOS width sets the switching threshold near VDD/2 at the typical corner, which the project's spec row inv2_switching_v holds within 5%. The input pin A lies on the gate contact between the device bands, and the output pin Y widens the drain strap at the same height, so both pins span at least 0.63 µm in x.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - area
     - 19.152 µm²
     - ``signoff run signoff/crivet.toml`` (lvs figure INV_2.area_um2)
   * - switching threshold, typ
     - 1.655 V
     - ``signoff run signoff/crivet.toml`` (spec row inv2_switching_v on the extracted netlist)
   * - switching threshold, slow (VDD 3.0 V)
     - 1.543 V
     - ``signoff sim signoff/crivet.toml inv2_threshold --corner slow``

Both runs were made on commit ad1cbb8, the first as part of CI.

Rules for the cells not built yet
---------------------------------

These rules come from the design review (doc/design_review.rst) and bind the cells when they are drawn.

DFLAT_1
   Each filter line (SB, RB) has a weak PMOS keeper gated by the other line, so that a line left high in a long window is restored and separate short pulses do not add up. Its margin bench includes a millisecond window with two separated 2.0 ns pulses at the slow corner. Stages of DFLAT_1 alternate clock phases, the cell is kept out of flip-flop mapping, and its Verilog model and timing checks flag any change of D between the opening and closing edges of the window. Gate contacts of ringed devices sit at the inner gate ends, with Wn at most 1.21 µm and Wp at most 2.74 µm per finger.

DFFR_1
   The master follows the DFLAT_1 rules, keepers included. Every storage node, the static slave included, withstands at least 100 fC (rise 20 ps, fall 200 ps) with CLK low and with CLK high, held by a project spec row. The cell may be up to 82 sites wide, the room between two taps at the 40 µm tap pitch.
