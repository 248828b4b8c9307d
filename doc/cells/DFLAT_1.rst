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
     - 0.3/0.6
     - keepers
   * - XP1A, XP1B, XP2A, XP2B
     - 3.0/0.45
     - quantizer pull-ups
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
     - 1.0/0.45, 3.0/0.45
     - output inverter

The quantizer's pull-ups are strong and its pull-downs weak, so a falling line flips it while still well above VDD/2 and the correct line needs less time to decide. The weak pull-downs alone held the low quantizer node against 72.5 fC at the slow corner, so the hold-phase pull-downs carry it while CLK is low and are off in the window, where they would lower the quantizer's threshold. The storage devices fit the template's ring budget (Wn at most 1.21 µm and Wp at most 2.66 µm per finger).

Layout
------

.. image:: DFLAT_1.png

The picture is made by ``klayout -zz -r doc/plots/cell_picture.py -rd gds=build/gds/DFLAT_1.gds -rd cell=DFLAT_1 -rd out=doc/cells/DFLAT_1.png`` from the layout of commit 6636b28.

The cell is 77 sites wide (36.96 × 7.14 µm, 263.89 µm²). From the left it holds the D and CLK pins and the input inverter, the set branch in its rings (the stack in a closed p+ ring, the precharge PMOS and the keeper in a closed n+ ring, each under a closed Metal1 ring on its supply), the set capacitor, the quantizer, the reset capacitor with the hold devices above it, the reset branch in its rings, and the output inverter with the Q pin. The drains on SB and RB are 25.5 µm apart. The two filter capacitors, four fingers of 1.5 µm each in the NMOS band, set the width, and the PMOS band above them is nearly empty (design review, row D3). The hold devices sit in a notch of the NWell (doc/template.rst). The hardening deck (doc/hardening.rst) passes on the layout: 4 NMOS and 4 PMOS of the branches in 2 rings, every category at zero.

Sizing
------

The figures below come from ``python3 benches/dflat_sizing.py`` on commit 0a61ce4, on the schematic. The corners are those of the operating conditions (typ: tt, 3.3 V, 25 °C; slow: ss, 3.0 V, 125 °C; fast: ff, 3.6 V, −40 °C).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Held to
   * - line capacitance, VDD to 0.5 V (fF)
     - 61.4
     - 58.7
     - 64.7
     - at least 45 at slow
   * - corrupted line after a pulse of D at the opening edge (V)
     - 1.18
     - 1.67
     - 0.58
     - at least 0.5 at fast (equation 18)
   * - equivalent u = ln(VDD/V) of that level
     - 1.03
     - 0.59
     - 1.82
     - optimum of equation 23 at S = 2.5 is 0.81
   * - keeper restore, other line at VDD/2 to 90% of VDD (ns)
     - 4.13
     - 4.90
     - 3.54
     - at most 5.0 (one window) at slow

The keeper is the weakest PMOS that restores a line within one 5.0 ns window at the slow corner. At W = 0.3 µm, L = 0.6 µm restores in 4.90 ns and the next longer channel, 0.65 µm, takes 5.21 ns. At the fast corner, with its gate at the 0.58 V left by a pulse at the opening edge, the keeper sources 61.4 µA into a line at VDD/2, 0.59 of the 104.4 µA of the branch stack.

Security margin
---------------

S is the shortest CLK high window, over D, at which every case is stored correctly: a pulse of the opposite value of width D at five positions from the opening to the closing edge, for both values, each after a clean window that stores the opposite value and 5.0 ns of precharge. ``crivet margin DFLAT_1 --width 2n --corner typ,slow,fast --compare`` gave these on the schematic (commit 0a61ce4) and, with ``--extracted``, on the netlist of ``signoff extract`` (commit 6636b28):

.. list-table::
   :header-rows: 1

   * - Corner
     - S, schematic
     - S from the widest pulse that window rejects, schematic
     - S, extracted
     - S from the widest pulse, extracted
   * - typ
     - 2.371
     - 2.381
     - 2.295
     - 2.294
   * - slow
     - 2.424
     - 2.427
     - 2.717
     - 2.718
   * - fast
     - 2.488
     - 2.499
     - 2.389
     - 2.392

The second search fixes the window found and bisects on the pulse width, and the two agree within 0.5% against the 5% the command allows. signoff's spec row dflat_s_margin (at most 2.5) runs the same search through ``benches/dflat_margin.py`` on the extracted netlist at typ and slow. The row is met at typ and missed at the slow corner. The wiring of the lines is the cause. In the first layout 6.6 fF of RB's 15.2 fF of wiring coupled to CLK, whose Metal2 track ran beside RB across the cell, and S at the slow corner was 2.910. A VDD shield track between RB and CLK took that coupling to 0.5 fF and S to 2.717, but RB still carries 15.3 fF of wiring against 10.9 fF on SB, mostly to the supplies, and RQ couples 3.2 fF to CLK. With the wiring of SB and RB taken out of the first extracted netlist S at the slow corner was 2.471. The stretch row (at most 2.2) is missed at both corners.

Cases
-----

``crivet margin DFLAT_1 --width 2n --corner typ,slow,fast --cases`` ran these cases in a 5.0 ns window (2.5·D) unless a case names another, on the schematic (commit 0a61ce4) and on the extracted netlist (``--extracted``, commit 6636b28). A cell with two figures gives the schematic's first.

.. list-table::
   :header-rows: 1

   * - Case
     - typ
     - slow
     - fast
   * - (a) pulse at the opening edge with the keepers in place: S of that position alone
     -
     -
     - 2.430, 2.377
   * - (b) 1 ms window with 2.0 ns pulses at 10 ns and 50.01 µs, both values
     -
     - Q correct, Q correct
     -
   * - (c) t_late, the latest change of D after the opening edge that is still stored (ns)
     - 2.119, 2.148
     - 2.109, 1.592
     - 2.051, 2.051
   * - (c) a change 0.25 ns after t_late
     - lost, lost
     - lost, lost
     - lost, lost
   * - (d) t_cq, opening edge to Q in a clean window, the slower value (ns)
     - 2.073, 2.381
     - 3.122, not measured
     - 1.454, 1.659
   * - (d) t_res, closing edge to the last Q crossing after a corrupted window, the worst position and value (ns)
     - 0.292, 0.271
     - 0.349, not measured
     - 0.292, 0.243
   * - (e) 12 ns window, every pulse position and value
     - stored, stored
     - stored, stored
     - stored, stored
   * - keeper recovery, the shortest gap between two 2.0 ns pulses at which the second takes the corrupted line no lower than the first (ns)
     - 1.56, 1.72
     - 2.27, 2.42
     - 1.25, 1.33
   * - Q through a pulse after D is stored: lowest while 1 (V)
     - 3.296, 3.282
     - 2.999, 2.976
     - 0.243 (miss), 3.573

On the extracted netlist at the slow corner the 5.0 ns window does not reject every pulse (S is 2.717 there), so t_cq and t_res are not measured and t_late falls to 1.592 ns. Elsewhere t_res lies below t_late, which a pair of DFLAT_1 stages on alternate clock phases needs. On the schematic at the fast corner a pulse after a 1 is stored dips RB far enough to flip RQ for a moment, and Q falls to 0.24 V inside the window before it returns, although the stored value is right (design review, row D1). The extracted netlist does not show it. The t_cq measure was checked once against the crossing found in the written waveform, and t_late against the widest pulse at the opening edge that a 5.0 ns window rejects (tests/test_margin.py).

Critical charge
---------------

``crivet strike DFLAT_1 --extracted --corner typ,slow`` on commit 6636b28 injects a double-exponential current (rise 20 ps, fall 200 ps) into every node of the extracted netlist, pulling it down and up, with a stored 1 and a stored 0, with CLK low (2 ns into the hold phase) and with CLK high (6 ns into a 10 ns window), and bisects to the least charge that changes Q after the hit. A node with no entry is not upset by 1 pC in that phase. The least charge is 164.0 fC at typ and 121.9 fC at slow, on SQ pulled up with a stored 0 while CLK is low. The distance is from the node's source and drain diffusion to the nearest diffusion of another labelled node, and the rings are those that enclose its diffusion, both read from the layout.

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
     - 245.8
     - 330.8
     - 198.1
     - 245.8
     - 0.7
     - Activ and Metal1 rings
   * - RB
     - 252.5
     - 322.0
     - 209.1
     - 245.8
     - 0.7
     - Activ and Metal1 rings
   * - XS
     - 552.3
     - 805.8
     - 523.3
     - 704.1
     - 0.7
     - Activ and Metal1 rings
   * - XR
     - 582.9
     - 763.5
     - 552.3
     - 685.4
     - 0.7
     - Activ and Metal1 rings
   * - SQ
     - 164.0
     -
     - 121.9
     -
     - 0.45
     - none
   * - RQ
     - 187.7
     -
     - 139.5
     -
     - 0.45
     - none
   * - N1
     - 523.3
     -
     - 433.2
     -
     - 0.5
     - none
   * - N2
     - 537.6
     -
     - 457.3
     -
     - 0.5
     - none
   * - N3
     - 897.7
     -
     - 784.4
     -
     - 0.45
     - none
   * - N4
     - 922.2
     -
     - 827.9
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

signoff's spec row dflat_qcrit_fc (at least 100 fC) runs the same search through ``benches/dflat_strike.py`` on the extracted netlist, and in CI on commit b856321 gave 164.0 fC at typ and 121.88 fC at slow, so it is met. The same run gave dflat_s_margin 2.2949 at typ and 2.7168 at slow. The stretch row (at least 250 fC) is missed. The search was checked once against C·ΔV on a 50 fF node with no restoring drive (tests/test_strike.py).

Not measured yet
----------------

The Liberty and Verilog models, the mismatch yield and the fast corner of the spec rows are not made yet. signoff/pending lists each of them.
