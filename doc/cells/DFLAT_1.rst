DFLAT_1
=======

DFLAT_1 is the double-filter latch of "Soft-Error Filtering: A Solution to the Reliability Problem of Future VLSI Digital Circuits" (Proceedings of the IEEE, May 1986), Section III-C, for a design pulse width D of 2.0 ns. Q takes the level that D held over the CLK high window, and a pulse on D shorter than D inside the window is not stored. The cell is drawn and passes signoff's drc, abutment, lvs, pex, lef and original checks. It has no Liberty or Verilog model yet.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - D
     - input
     - data
   * - CLK
     - input
     - high: evaluation window; low: precharge and hold
   * - Q
     - output
     - stored value
   * - VDD, VSS
     - supply
     - 3.3 V and ground

Circuit
-------

While CLK is low, a PMOS in each branch precharges the set line SB and the reset line RB to VDD, and the quantizer holds Q. While CLK is high, the set branch discharges SB through an NMOS stack of D over CLK, and the reset branch discharges RB through a stack of DB over CLK, where DB comes from the input inverter. Each stack is long-channel, so it acts as a current source into a thick-oxide NMOS filter capacitor on its line. The quantizer is a pair of cross-coupled NAND2 gates fed by SB and RB, and the output inverter drives Q from its RB side. Each line has a long-channel PMOS keeper whose gate is the other line, so that once one line has fallen the other is held at VDD. While CLK is low, CLKB switches on a pull-down stack under each quantizer output, which holds its low node against a particle hit.

.. list-table::
   :header-rows: 1

   * - Devices
     - W/L (µm)
     - Purpose
   * - XNI, XPI
     - 0.5/0.45, 1.5/0.45
     - input inverter (DB)
   * - XPS, XPR
     - 0.5/0.45
     - precharge
   * - XNS1, XNS2, XNR1, XNR2
     - 0.3/0.7
     - branch stacks
   * - XCS, XCR
     - 6.0/2.0, drawn as four fingers of 1.5 µm
     - filter capacitors
   * - XKS, XKR
     - 0.3/0.5
     - keepers
   * - XP1A, XP2A
     - 3.0/0.45
     - quantizer pull-ups gated by SB and RB
   * - XP1C, XP2C
     - 6.8/0.45, drawn as two fingers of 3.4 µm
     - second pull-ups gated by SB and RB, beside XP1A and XP2A
   * - XP1B, XP2B
     - 3.0/0.45
     - quantizer pull-ups gated by RQ and SQ
   * - XN1A, XN1B, XN2A, XN2B
     - 0.3/0.5
     - quantizer pull-downs
   * - XNH, XPH
     - 0.5/0.45, 1.0/0.45
     - CLK inverter (CLKB)
   * - XN1C, XN1D, XN2C, XN2D
     - 1.0/0.45
     - hold-phase pull-downs of SQ and RQ
   * - XNO, XPO
     - 0.5/0.45, 3.0/0.45
     - output inverter

The quantizer's pull-ups are strong and its pull-downs weak, so a falling line flips it while still well above VDD/2 and the correct line needs less time to decide. The pull-ups gated by the lines are 9.8 µm wide in all (XP1A with XP1C, XP2A with XP2C), so that the quantizer decides inside the window after extraction (design review, row D4); the pull-ups gated by the other output stay at 3.0 µm, because a wider one slows the flip. The output inverter's NMOS is narrow (0.5 µm against a 3.0 µm PMOS), so its threshold lies high and Q does not follow a partial rise of RQ inside the window (design review, row D1). The weak pull-downs alone held the low quantizer node against 72.5 fC at the slow corner, so the hold-phase pull-downs carry it while CLK is low and are off in the window, where they would lower the quantizer's threshold. The storage devices fit the template's ring budget (Wn at most 1.21 µm and Wp at most 2.66 µm per finger).

Layout
------

.. image:: DFLAT_1.png

The picture is made by ``klayout -zz -r doc/plots/cell_picture.py -rd gds=build/gds/DFLAT_1.gds -rd cell=DFLAT_1 -rd out=doc/cells/DFLAT_1.png`` from the layout of commit 053fc03.

The cell is 77 sites wide (36.96 × 7.14 µm, 263.89 µm²). From the left it holds the D and CLK pins and the input inverter, the set branch in its rings (the stack in a closed p+ ring, the precharge PMOS and the keeper in a closed n+ ring, each under a closed Metal1 ring on its supply), the set capacitor with the second SB-gated pull-up above it, the quantizer, the reset capacitor with the hold devices and the second RB-gated pull-up above it, the reset branch in its rings, and the output inverter with the Q pin. The drains on SB and RB are 25.5 µm apart. The two filter capacitors, four fingers of 1.5 µm each in the NMOS band, set the width, and the PMOS band above them holds only the second pull-ups and the hold devices (design review, row D3). The poly of each second pull-up drops onto its capacitor's gate bar, which is the line itself. The hold devices sit in a notch of the NWell (doc/template.rst). The hardening deck (doc/hardening.rst) passes on the layout: 4 NMOS and 4 PMOS of the branches in 2 rings, every category at zero.

Sizing
------

The figures below come from ``python3 benches/dflat_sizing.py`` on commit 4afe4b3, on the schematic. The corners are those of the operating conditions (typ: tt, 3.3 V, 25 °C; slow: ss, 3.0 V, 125 °C; fast: ff, 3.6 V, −40 °C).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Held to
   * - line capacitance, VDD to 0.5 V (fF)
     - 74.8
     - 71.4
     - 78.9
     - at least 45 at slow
   * - corrupted line after a pulse of D at the opening edge (V)
     - 1.48
     - 1.80
     - 0.98
     - at least 0.5 at fast (equation 18)
   * - equivalent u = ln(VDD/V) of that level
     - 0.80
     - 0.51
     - 1.31
     - optimum of equation 23 at S = 2.5 is 0.81
   * - keeper restore, other line at VDD/2 to 90% of VDD (ns)
     - 3.90
     - 4.81
     - 3.40
     - at most 5.0 (one window) at slow

The keeper is the weakest PMOS that restores a line within one 5.0 ns window at the slow corner. At W = 0.3 µm, L = 0.5 µm restores in 4.81 ns and the next longer channel, 0.55 µm, takes 5.17 ns. The gates of the wide line-gated pull-ups add about 13 fF to each line, so the keeper of the first drawing (L = 0.6 µm) took 5.53 ns (the same bench on commit 8bb3687) and was shortened. At the fast corner, with its gate at the 0.98 V left by a pulse at the opening edge, the keeper sources 55.1 µA into a line at VDD/2, 0.53 of the 104.4 µA of the branch stack.

Security margin
---------------

S is the shortest CLK high window, over D, at which every case is stored correctly: a pulse of the opposite value of width D at five positions from the opening to the closing edge, for both values, each after a clean window that stores the opposite value and 5.0 ns of precharge. ``crivet margin DFLAT_1 --width 2n --corner typ,slow,fast --compare`` gave these on the schematic and, with ``--extracted``, on the netlist of ``signoff extract``, both on commit 053fc03:

.. list-table::
   :header-rows: 1

   * - Corner
     - S, schematic
     - S from the widest pulse that window rejects, schematic
     - S, extracted
     - S from the widest pulse, extracted
   * - typ
     - 2.277
     - 2.274
     - 2.230
     - 2.233
   * - slow
     - 2.277
     - 2.274
     - 2.436
     - 2.439
   * - fast
     - 2.459
     - 2.452
     - 2.418
     - 2.427

The second search fixes the window found and bisects on the pulse width, and the two agree within 0.4% against the 5% the command allows. signoff's spec row dflat_s_margin (at most 2.5) runs the same search through ``benches/dflat_margin.py`` on the extracted netlist at typ and slow, and it is met at both. The wiring of the lines costs most at the slow corner, where the correct line falls slowest and the quantizer resolves last (design review, row D4). In the first layout 6.6 fF of RB's 15.2 fF of wiring coupled to CLK, and S at the slow corner was 2.910. A VDD shield track between RB and CLK took that coupling to 0.5 fF and S to 2.717. With the quantizer's line-gated pull-ups widened from 3.0 to 9.8 µm the quantizer flips at a higher line voltage, inside the window, and S after extraction is 2.436 at the slow corner, although RB still carries 16.1 fF of wiring against 11.9 fF on SB (figures of ``signoff extract`` on commit 4afe4b3). The stretch row (at most 2.2) is missed at both corners.

Cases
-----

``crivet margin DFLAT_1 --width 2n --corner typ,slow,fast --cases`` ran these cases in a 5.0 ns window (2.5·D) unless a case names another, on the schematic and on the extracted netlist (``--extracted``), both on commit 053fc03. A cell with two figures gives the schematic's first.

.. list-table::
   :header-rows: 1

   * - Case
     - typ
     - slow
     - fast
   * - (a) pulse at the opening edge with the keepers in place: S of that position alone
     -
     -
     - 2.400, 2.400
   * - (b) 1 ms window with 2.0 ns pulses at 10 ns and 50.01 µs, both values
     -
     - Q correct, Q correct
     -
   * - (c) t_late, the latest change of D after the opening edge that is still stored (ns)
     - 2.197, 2.188
     - 2.217, 2.041
     - 2.061, 2.051
   * - (c) a change 0.25 ns after t_late
     - lost, lost
     - lost, lost
     - lost, lost
   * - (d) t_cq, opening edge to Q in a clean window, the slower value (ns)
     - 1.871, 2.086
     - 2.846, 3.216
     - 1.296, 1.436
   * - (d) t_res, closing edge to the last Q crossing after a corrupted window, the worst position and value (ns)
     - 0.330, 0.316
     - 0.362, 0.370
     - 0.457, 0.390
   * - (e) 12 ns window, every pulse position and value
     - stored, stored
     - stored, stored
     - stored, stored
   * - keeper recovery, the shortest gap between two 2.0 ns pulses at which the second takes the corrupted line no lower than the first (ns)
     - 0.94, 1.09
     - 1.56, 1.72
     - 0.86, 0.78
   * - Q through a pulse after D is stored: lowest while 1 (V)
     - 3.292, 3.284
     - 2.999, 2.978
     - −0.006 (miss), 3.317

t_res lies below t_late at every corner, which a pair of DFLAT_1 stages on alternate clock phases needs. At the fast corner a pulse after a 1 is stored dips RB far enough to flip RQ, fully on the schematic and in part after extraction, although the stored value is right (design review, row D1). On the schematic Q falls to −0.006 V inside the window before it returns. After extraction the narrow output NMOS keeps Q at 3.317 V, within 10% of VDD. The wide line-gated pull-ups that bring S in after extraction raise the quantizer's threshold, so a shallower dip of RB flips it: before them Q fell to 0.24 V on the schematic and stayed at 3.57 V after extraction, and with them and the first 1.0 µm output NMOS it fell to 2.877 V after extraction (commit 4afe4b3). The t_cq measure was checked once against the crossing found in the written waveform, and t_late against the widest pulse at the opening edge that a 5.0 ns window rejects (tests/test_margin.py).

Critical charge
---------------

``crivet strike DFLAT_1 --extracted --corner typ,slow`` on commit 053fc03 injects a double-exponential current (rise 20 ps, fall 200 ps) into every node of the extracted netlist, pulling it down and up, with a stored 1 and a stored 0, with CLK low (2 ns into the hold phase) and with CLK high (6 ns into a 10 ns window), and bisects to the least charge that changes Q after the hit. A node with no entry is not upset by 1 pC in that phase. The least charge is 173.1 fC at typ and 139.5 fC at slow, on SQ pulled up with a stored 0 while CLK is low. At the slow corner the wide line-gated pull-ups raised SQ and RQ from 121.9 and 139.5 fC (commit 6636b28) to 143.3 and 164.0 fC (commit 4afe4b3), and the narrow output NMOS, which takes gate capacitance off RQ, brought them to 139.5 and 159.6 fC. The pull-ups lowered SB and RB in the hold phase from 198.1 and 209.1 fC to 155.4 and 164.0 fC, because a line pulled down now turns on more pull-up current into its quantizer output. The distance is from the node's source and drain diffusion to the nearest diffusion of another labelled node, and the rings are those that enclose its diffusion, both read from the layout.

.. list-table::
   :header-rows: 1

   * - Node
     - typ, CLK low (fC)
     - typ, CLK high (fC)
     - slow, CLK low (fC)
     - slow, CLK high (fC)
     - Nearest other drain (µm)
     - Rings
   * - SB
     - 187.7
     - 368.5
     - 155.4
     - 281.3
     - 0.7
     - Activ and Metal1 rings
   * - RB
     - 198.1
     - 368.5
     - 164.0
     - 281.3
     - 0.7
     - Activ and Metal1 rings
   * - XS
     - 445.1
     - 850.5
     - 433.2
     - 743.2
     - 0.7
     - Activ and Metal1 rings
   * - XR
     - 457.3
     - 827.9
     - 445.1
     - 723.4
     - 0.7
     - Activ and Metal1 rings
   * - SQ
     - 173.1
     -
     - 139.5
     -
     - 0.45
     - none
   * - RQ
     - 192.8
     -
     - 159.6
     -
     - 0.45
     - none
   * - N1
     - 537.6
     -
     - 567.4
     -
     - 0.5
     - none
   * - N2
     - 552.3
     -
     - 582.9
     -
     - 0.5
     - none
   * - N3
     - 922.2
     -
     - 947.5
     -
     - 0.45
     - none
   * - N4
     - 947.5
     -
     - 973.4
     -
     - 0.45
     - none
   * - DB
     -
     -
     -
     -
     - 3.719
     - none
   * - CLKB
     -
     -
     -
     -
     - 0.62
     - none
   * - Q
     -
     -
     -
     -
     - 2.77
     - none

signoff's spec row dflat_qcrit_fc (at least 100 fC) runs the same search through ``benches/dflat_strike.py`` on the extracted netlist, and in CI on a clean clone of commit ffcd3ec gave 173.09 fC at typ and 139.49 fC at slow, so it is met. The same run gave dflat_s_margin 2.2305 at typ and 2.4355 at slow, also met, and caught both faults of the cell (dflat_ring_contact through the hardening deck, dflat_half_filter_cap through dflat_s_margin). The stretch row (at least 250 fC) is missed. The search was checked once against C·ΔV on a 50 fF node with no restoring drive (tests/test_strike.py).

Not measured yet
----------------

The Liberty and Verilog models, the mismatch yield and the fast corner of the spec rows are not made yet. signoff/pending lists each of them.
