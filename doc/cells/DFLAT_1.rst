DFLAT_1
=======

DFLAT_1 is the double-filter latch of "Soft-Error Filtering: A Solution to the Reliability Problem of Future VLSI Digital Circuits" (Proceedings of the IEEE, May 1986), Section III-C, for a design pulse width D of 2.0 ns. Q takes the level that D held over the CLK high window, and a pulse on D shorter than D inside the window is not stored. Q is valid only outside the cell's own window, so its consumers sit on the other clock phase. The cell is drawn and passes signoff's drc, abutment, lvs, pex, lef and original checks and the hardening deck. It has no Liberty or Verilog model yet.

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
     - stored value, valid outside the CLK high window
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
   * - XNH, XPH
     - 0.5/0.45, 1.0/0.45
     - CLK inverter (CLKB)
   * - XPS, XPR
     - 0.5/0.45
     - precharge
   * - XNS1, XNS2, XNR1, XNR2
     - 0.3/0.7
     - branch stacks
   * - XCS, XCR
     - 4.5/2.0, drawn as three fingers of 1.5 µm
     - filter capacitors
   * - XKS, XKR
     - 0.3/2.0
     - keepers
   * - XP1A, XP2A
     - 9.8/0.45, drawn as four fingers of 2.45 µm
     - quantizer pull-ups gated by SB and RB
   * - XP1B, XP2B
     - 2.45/0.45
     - quantizer pull-ups gated by RQ and SQ
   * - XN1A, XN1B, XN2A, XN2B
     - 0.3/0.5
     - quantizer pull-downs
   * - XN1C, XN1D, XN2C, XN2D
     - 1.0/0.45
     - hold-phase pull-downs of SQ and RQ
   * - XNO, XPO
     - 1.0/0.45, 3.0/0.45 (two fingers of 1.5 µm)
     - output inverter

The quantizer's pull-ups are strong and its pull-downs weak, so a falling line flips it while still well above VDD/2 and the correct line needs less time to decide. The weak pull-downs alone held the low quantizer node against 72.5 fC at the slow corner in the first schematic, so the hold-phase pull-downs carry it while CLK is low and are off in the window, where they would lower the quantizer's threshold. Every storage device fits the template's ring budget (Wn at most 1.21 µm and Wp at most 2.66 µm per finger).

Sizing
------

The line is sized for equation 18 at the fast corner and checked against equation 23 at the slow corner (doc/theory.rst). The figures below come from ``python3 benches/dflat_sizing.py`` on the schematic of commit 5859406. The corners are those of the operating conditions (typ: tt, 3.3 V, 25 °C; slow: ss, 3.0 V, 125 °C; fast: ff, 3.6 V, −40 °C).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Held to
   * - line capacitance, VDD to 0.5 V (fF)
     - 63.4
     - 60.5
     - 65.8
     - at least 45 at slow
   * - corrupted line after a pulse of D at the opening edge (V)
     - 1.17
     - 1.63
     - 0.615
     - at least 0.5 at fast (equation 18)
   * - equivalent u = ln(VDD/V) of that level
     - 1.04
     - 0.61
     - 1.77
     - optimum of equation 23 at S = 2.5 is 0.81
   * - keeper recovery time (ns)
     - 9.4
     - 9.4
     - 8.0
     - at most 50 at slow

The keeper is chosen for the margin between two bounds. It must fit its ring stacked over the precharge PMOS, which at W = 0.3 µm allows L up to 2.0 µm (an Activ of 2.68 µm in a 3.11 µm interior), and its recovery time, the shortest gap at which a second pulse of width D takes the corrupted line no lower than the first, must stay within ten design windows (50 ns) at the slow corner, with the 1 ms window of case (b) still stored correctly. A weaker keeper fights the correct branch less after a pulse at the opening edge, so S falls as L grows up to the ring's limit. At the fast corner the keeper sources 17.2 µA into a line at VDD/2 with its gate at the 0.615 V left by a pulse at the opening edge, 0.165 of the branch stack's 104.4 µA.

The sweep below changes one thing at a time from the drawn design, on the schematic of commit 5859406 (``python3 benches/dflat_sizing.py --sweep``). S is the margin search of the section below, and the keeper rows add the recovery time and case (b) at the slow corner.

.. list-table::
   :header-rows: 1

   * - Variant
     - S typ
     - S slow
     - S fast
     - Recovery, slow (ns)
     - 1 ms window, slow
   * - keepers 0.3/0.5 µm (first drawing)
     - 2.383
     - 2.266
     - 2.564
     - 1.3
     - correct
   * - keepers 0.3/1.0 µm
     - 2.225
     - 2.213
     - 2.295
     - 4.2
     - correct
   * - keepers 0.3/1.5 µm
     - 2.178
     - 2.195
     - 2.213
     - 6.5
     - correct
   * - drawn: keepers 0.3/2.0 µm
     - 2.154
     - 2.189
     - 2.172
     - 9.4
     - correct
   * - filter capacitors 6.0/2.0 µm (four fingers)
     - 2.131
     - 2.254
     - 2.154
     -
     -
   * - line-gated pull-ups 6.4 µm
     - 2.154
     - 2.195
     - 2.172
     -
     -
   * - cross-coupled pull-ups 3.0 µm
     - 2.154
     - 2.189
     - 2.172
     -
     -
   * - output NMOS 0.5 µm
     - 2.148
     - 2.184
     - 2.172
     -
     -

The longest keeper that fits its ring gives the least S at every corner and recovers in 9.4 ns, well inside its bound. The smaller capacitors cut S at the slow corner, where the correct line is slowest, and still leave 0.615 V on the corrupted line at the fast corner. On the schematic the line-gated pull-ups and the cross-coupled ones hardly matter, but after extraction the line-gated pull-ups of 9.8 µm held S at the slow corner at 2.230 against 2.289 with 6.4 µm (study runs of ``crivet.margin`` on edited copies of the extracted netlist of commit 53efaed with the new keepers and capacitors, not committed), because the quantizer's outputs carry the wiring there. The output NMOS is 1.0 µm, which doubles the fall drive of Q for 0.005 of S on the schematic, because with Q valid only outside the window the narrow NMOS of the first drawing has no task left.

Layout
------

.. image:: DFLAT_1.png

The picture is made by ``klayout -zz -r doc/plots/cell_picture.py -rd gds=build/gds/DFLAT_1.gds -rd cell=DFLAT_1 -rd out=doc/cells/DFLAT_1.png`` from the layout of commit c6cf59c.

The cell is 77 sites wide (36.96 × 7.14 µm, 263.89 µm²), the same as the first drawing. From the left it holds the CLK inverter and the input inverter with the D and CLK pins, the set branch in its rings, the set capacitor, the quantizer in its rings, the reset capacitor with the output inverter and the Q pin over it, and the reset branch in its rings. Every ring pair is a closed p+ Activ ring around the NMOS and a closed n+ ring around the PMOS, each under a closed Metal1 ring on its supply. In each branch the keeper is stacked over the precharge PMOS in the same n+ ring, with the line's drains on the capacitor's side. The quantizer's NMOS ring holds the two hold stacks either side of the NAND2 pull-downs, and its PMOS ring one row of ten 2.45 µm fingers, SQ's five on the left and RQ's five on the right. The output inverter sits over the reset capacitor next to the quantizer, its NMOS in a notch of the NWell (doc/template.rst), so that RQ stays short.

.. list-table::
   :header-rows: 1

   * - Figure
     - First drawing (53efaed)
     - This drawing (c6cf59c)
   * - width (sites)
     - 77
     - 77
   * - storage diffusions of SB, RB, SQ and RQ in closed Activ and Metal1 rings
     - 6 of 14 (SB and RB only)
     - 16 of 16
   * - SB to RB drain distance (µm)
     - 25.5
     - 26.4
   * - SQ to RQ drain distance (µm)
     - 1.28
     - 1.28, on one PMOS row inside the quantizer's ring
   * - vertical Metal2 tracks free over the cell, 0.42 µm pitch
     - 8 of 89
     - 24 of 89 (22 of 88 to 24 of 88 over the seven offsets to the site grid)

The free tracks are counted by ``python3 benches/free_tracks.py DFLAT_1`` on each layout, a track being free when a 0.20 µm wire on it keeps 0.21 µm from all the cell's Metal2. The long runs of SB, RB, DB, CLK and CLKB cross the rings and the output inverter on Metal2 and the capacitors' empty PMOS band on Metal1, with their Via1 hops at the capacitors' ends, so the tracks over the capacitors stay free. CLK runs on Metal1 between the inner strips of the rings and crosses the quantizer on the highest Metal2 track that a via can reach beside the VDD rail, with DB between it and the lines. On that track it couples to neither line. A first version of this drawing ran CLK between the RB and SB tracks, and its S at the slow corner after extraction was 2.230, against 2.172 with CLK's couplings to the lines removed from its netlist (study runs, not committed; design review, row D8). The hardening deck (doc/hardening.rst) passes with 6 n+ and 10 p+ storage diffusions in 6 rings, every category at zero. SQ and RQ still share the quantizer's PMOS row, 1.28 µm apart across a VDD column, which the deck does not restrict.

Security margin
---------------

S is the shortest CLK high window, over D, at which every case is stored correctly: a pulse of the opposite value of width D at five positions from the opening to the closing edge, for both values, each after a clean window that stores the opposite value and 5.0 ns of precharge. ``crivet margin DFLAT_1 --width 2n --corner typ,slow,fast --compare`` gave these on the schematic and, with ``--extracted``, on the netlist of ``signoff extract``, the schematic on commit 6269334 and the layout of commit c6cf59c:

.. list-table::
   :header-rows: 1

   * - Corner
     - S, schematic
     - S from the widest pulse that window rejects, schematic
     - S, extracted
     - S from the widest pulse, extracted
   * - typ
     - 2.154
     - 2.151
     - 2.102
     - 2.103
   * - slow
     - 2.189
     - 2.189
     - 2.166
     - 2.166
   * - fast
     - 2.172
     - 2.170
     - 2.160
     - 2.157

The second search fixes the window found and bisects on the pulse width, and the two agree within 0.5% against the 5% the command allows. The design target of S at most 2.30 after extraction is met at every corner, and so is the stretch row of 2.2. signoff's spec row dflat_s_margin (at most 2.5) runs the same search through ``benches/dflat_margin.py`` on the extracted netlist at typ and slow, and in CI on a clean clone of commit b67f210 it gave 2.1016 at typ and 2.166 at slow.

Cases
-----

``crivet margin DFLAT_1 --width 2n --corner typ,slow,fast --cases`` ran these cases in a 5.0 ns window (2.5·D) unless a case names another, on the schematic (commit 6269334) and on the extracted netlist (``--extracted``, layout of commit c6cf59c). A cell with two figures gives the schematic's first.

.. list-table::
   :header-rows: 1

   * - Case
     - typ
     - slow
     - fast
   * - (a) pulse at the opening edge with the keepers in place: S of that position alone
     - 
     - 
     - 2.137, 2.143
   * - (b) 1 ms window with 2.0 ns pulses at 10 ns and 50.01 µs, both values
     - 
     - Q correct, Q correct
     - 
   * - (c) t_late, the latest change of D after the opening edge that is still stored (ns)
     - 2.334, 2.363
     - 2.334, 2.363
     - 2.344, 2.305
   * - (c) a change 0.25 ns after t_late
     - lost, lost
     - lost, lost
     - lost, lost
   * - (d) t_cq, opening edge to Q in a clean window, the slower value (ns)
     - 1.701, 1.899
     - 2.582, 2.901
     - 1.205, 1.313
   * - (d) t_res, closing edge to the last Q crossing after a corrupted window, the worst position and value (ns)
     - 0.585, 0.528
     - 0.468, 0.519
     - 0.586, 0.604
   * - keeper recovery, the shortest gap between two 2.0 ns pulses at which the second takes the corrupted line no lower than the first (ns; at most 50 at slow)
     - 9.38, 9.96
     - 9.38, 9.84
     - 7.97, 8.79
   * - steady: a pulse 10 ns into a 100 ns window after a 1 is stored, lowest Q (V) and time under VDD/2 (ns)
     - −0.029 and 5.54, −0.062 and 5.06
     - −0.003 and 4.04, 0.002 and 3.01
     - −0.052 and 6.36, −0.014 and 6.20
   * - steady: the same after a 0 is stored, highest Q (V) and time over VDD/2 (ns)
     - 0.001 and 0, 0.001 and 0
     - 0.001 and 0, 0.000 and 0
     - 0.001 and 0, 0.001 and 0
   * - least CLK low before a clean window for D to be stored (ns)
     - 0.2, 0.2
     - 0.2, 0.2
     - 0.2, 0.2
   * - least CLK low before a clean window for Q to hold D at its closing edge (ns)
     - 1.306, 1.550
     - 2.056, 2.262
     - 0.772, 0.950
   * - (e) 12 ns window, every pulse position and value
     - stored, stored
     - stored, stored
     - stored, stored

t_res lies below t_late at every corner, which a pair of DFLAT_1 stages on alternate clock phases needs. The least value of t_late over the corners at the design window is 2.305 ns, at the fast corner after extraction (2.334 ns on the schematic).

Q moves inside the window. A pulse of the opposite value 10 ns after a 1 is stored pulls RB down, so RQ rises and Q falls to ground for several nanoseconds until the keeper restores RB, and the stored value comes back before the closing edge. After a stored 0 the same pulse pulls SB down and leaves Q at ground. This is the disturbance that the plan accepts for Q, which is valid only outside the window.

After a short CLK low phase the lines are not restored, but the keeper of the old line pulls it back during the next window, and the next clean window still stores D after only 0.2 ns of CLK low, the shortest the bench drives. Q then settles only after the closing edge, as the lines ramp back. For Q to hold D at the closing edge the CLK low phase must last the figure of row "least CLK low". min_pulse_width low stays 5.0 ns, because S is measured after 5.0 ns of precharge and a shorter one leaves part of the old value on a line.

The t_cq measure was checked once against the crossing found in the written waveform, t_late against the widest pulse at the opening edge that a 5.0 ns window rejects, Q's time past VDD/2 against ngspice's own crossings and the least CLK low against direct runs on either side of it (tests/test_margin.py).

Critical charge
---------------

``crivet strike DFLAT_1 --extracted --corner typ,slow`` on the layout of commit c6cf59c injects a double-exponential current (rise 20 ps, fall 200 ps) into every node of the extracted netlist, pulling it down and up, with a stored 1 and a stored 0, and bisects to the least charge that leaves the wrong value on Q. It hits at several times in each phase: 0.5, 1.0, 2.0, 3.0 and 4.5 ns into the 5.0 ns hold phase, and 0.5, 1.0, 1.5, 2.0, 3.0 and 4.7 ns into a 5.0 ns window, each in a window that stores the same value as the one before and in one that overturns the opposite value. Each entry is the least over those times, with the time in ns into its phase (and for the window, the history) that gave it. A node with no entry is not upset by 1 pC at any of them. The search bisects the first time of each phase in full and tries each further time just below the least found so far. Before 1.5 and 2.0 ns were added to the window, it gave the same table as a full search of every time at both corners. The run took 1113 ngspice runs at typ and 1109 at slow, 30 CPU-minutes in all.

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
     - 168.5 (2)
     - 226.7 (0.5, overturn)
     - 135.8 (2)
     - 115.5 (1.5, overturn)
     - 0.7
     - Activ and Metal1
   * - RB
     - 168.5 (3)
     - 220.7 (0.5, overturn)
     - 135.8 (4.5)
     - 109.4 (2, overturn)
     - 0.7
     - Activ and Metal1
   * - SQ
     - 168.5 (2)
     - 
     - 121.9 (3)
     - 
     - 0.45
     - Activ and Metal1
   * - RQ
     - 182.7 (2)
     - 
     - 135.8 (3)
     - 
     - 0.45
     - Activ and Metal1
   * - XS
     - 410.5 (3)
     - 567.4 (4.7, overturn)
     - 399.5 (2)
     - 495.8 (0.5, overturn)
     - 0.7
     - Activ and Metal1
   * - XR
     - 410.5 (3)
     - 567.4 (4.7, overturn)
     - 399.5 (2)
     - 495.8 (0.5, overturn)
     - 0.7
     - Activ and Metal1
   * - N1
     - 457.3 (2)
     - 
     - 349.1 (4.5)
     - 
     - 0.5
     - Activ and Metal1
   * - N2
     - 482.6 (2)
     - 
     - 378.6 (4.5)
     - 
     - 0.5
     - Activ and Metal1
   * - N3
     - 827.9 (2)
     - 
     - 723.4 (3)
     - 
     - 0.45
     - Activ and Metal1
   * - N4
     - 873.8 (2)
     - 
     - 763.5 (3)
     - 
     - 0.45
     - Activ and Metal1
   * - DB
     - 
     - 
     - 
     - 
     - 1.0
     - none
   * - CLKB
     - 
     - 
     - 
     - 
     - 1.0
     - none
   * - Q
     - 
     - 
     - 
     - 
     - 1.85
     - none

The least charge is 168.5 fC at typ, on RB pulled down with a stored 1, 3 ns into the hold phase (SB and SQ need the same 2 ns in), and 109.4 fC at slow, on RB pulled up 2.0 ns into a window that overturns a stored 1. That hit holds RB up while it should fall, so the window keeps the old value. In the hold phase the least at slow is 121.9 fC, on SQ pulled up with a stored 0 3.0 or 4.5 ns in (155.4 fC at 1.0 ns, 125.2 fC at 2.0 ns). The hit times 1.5 and 2.0 ns in the window were added after a probe at the slow corner found the window's least between 1.25 and 2.0 ns (112.4 fC at 1.25 ns on RB, no upset at 2.5 ns), which the times 0.5, 1.0, 3.0 and 4.7 ns alone missed. The distance is from the node's source and drain diffusion to the nearest diffusion of another labelled node, and the rings are those that enclose its diffusion, both read from the layout. Every node of both storage pairs now lies in both rings.

signoff's spec row dflat_qcrit_fc (at least 100 fC) runs the same search through ``benches/dflat_strike.py`` on the extracted netlist at typ and slow, over the times of both phases, so its figure at slow is the window's 109.4 fC. In CI on a clean clone of commit b67f210 the row gave 168.49 fC at typ and 109.41 fC at slow, so it is met with 9% to spare, and the stretch row (at least 250 fC) is missed. In the hold phase at the slow corner SQ is about where the first layout had it over the same times (121.9 against 125.2 fC, design review row 20), while SB and RB fell from 155.4 and 164.0 fC to 135.8 fC, with their line capacitance (60.5 fF at slow against 71.4 fF). The search was checked once against C·ΔV on a 50 fF node with no restoring drive (tests/test_strike.py).

Filter capacitor halved
-----------------------

The planted fault dflat_half_filter_cap (tests/faults/dflat_half_filter_cap.patch) halves the set capacitor in the schematic and the layout. A patched copy of commit 2000988 passes drc and lvs and gives S after extraction of 2.312 at typ and 2.383 at slow, and on the schematic 2.348, 2.465 and 2.154 at typ, slow and fast. Every figure is under the limit of 2.5, so spec:dflat_s_margin no longer fails and the fault is not caught. The design is not weakened to catch it. A quarter-size capacitor would be caught (2.664 at slow on the schematic), and the pending list and the design review (row D6) carry the case.

Not measured yet
----------------

The Liberty and Verilog models, the mismatch yield and the fast corner of the spec rows are not made yet. signoff/pending lists each of them.
