DFLAT_1
=======

DFLAT_1 is the double-filter latch of "Soft-Error Filtering: A Solution to the Reliability Problem of Future VLSI Digital Circuits" (Proceedings of the IEEE, May 1986), Section III-C, for a design pulse width D of 2.0 ns. Q takes the level that D held over the CLK high window, and a pulse on D shorter than D inside the window is not stored. Only the schematic exists so far (cells/DFLAT_1/DFLAT_1.cdl), so every figure on this page is of the schematic.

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

While CLK is low, a PMOS in each branch precharges the set line SB and the reset line RB to VDD, and the quantizer holds Q. While CLK is high, the set branch discharges SB through an NMOS stack of D over CLK, and the reset branch discharges RB through a stack of DB over CLK, where DB comes from the input inverter. Each stack is long-channel, so it acts as a current source into a thick-oxide NMOS filter capacitor on its line. The quantizer is a pair of cross-coupled NAND2 gates fed by SB and RB, and the output inverter drives Q from its RB side. Each line has a long-channel PMOS keeper whose gate is the other line, so that once one line has fallen the other is held at VDD.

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
     - 0.3/0.8
     - branch stacks
   * - XCS, XCR
     - 6.0/2.0
     - filter capacitors
   * - XKS, XKR
     - 0.3/0.65
     - keepers
   * - XP1A, XP1B, XP2A, XP2B
     - 3.0/0.45 in two fingers
     - quantizer pull-ups
   * - XN1A, XN1B, XN2A, XN2B
     - 0.3/0.5
     - quantizer pull-downs
   * - XNO, XPO
     - 1.0/0.45, 3.0/0.45
     - output inverter

The quantizer and the other storage devices fit the template's ring budget (Wn at most 1.21 µm and Wp at most 2.66 µm per finger). The quantizer's pull-ups are strong and its pull-downs weak, so a falling line flips it while still well above VDD/2, and the correct line needs less time to decide. The pull-downs are kept at L = 0.5 µm because a longer channel (0.8 µm) let the dip of the other line from a later pulse take Q of a stored 1 down to 0.50 V at the fast corner.

Sizing
------

The figures below come from ``python3 benches/dflat_sizing.py`` on commit 1c6f787. The corners are those of the operating conditions (typ: tt, 3.3 V, 25 °C; slow: ss, 3.0 V, 125 °C; fast: ff, 3.6 V, −40 °C).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Held to
   * - line capacitance, VDD to 0.5 V (fF)
     - 61.5
     - 58.7
     - 64.7
     - at least 45 at slow
   * - corrupted line after a pulse of D at the opening edge (V)
     - 1.40
     - 1.83
     - 0.81
     - at least 0.5 at fast (equation 18)
   * - equivalent u = ln(VDD/V) of that level
     - 0.86
     - 0.50
     - 1.49
     - optimum of equation 23 at S = 2.5 is 0.81
   * - keeper restore, other line at VDD/2 to 90% of VDD (ns)
     - 4.09
     - 4.82
     - 3.62
     - at most 5.0 (one window) at slow

The keeper is the weakest PMOS that restores a line within one 5.0 ns window at the slow corner. At W = 0.3 µm, L = 0.65 µm restores in 4.82 ns and the next longer channel, 0.70 µm, takes 5.10 ns. At the fast corner, with its gate at the 0.81 V left by a pulse at the opening edge, the keeper sources 48.8 µA into a line at VDD/2, 0.52 of the 93.8 µA of the branch stack. A keeper of L = 0.6 µm restored faster but raised S at the fast corner to 2.51 by fighting the correct branch.

Security margin
---------------

S is the shortest CLK high window, over D, at which every case is stored correctly: a pulse of the opposite value of width D at five positions from the opening to the closing edge, for both values, each after a clean window that stores the opposite value and 5.0 ns of precharge. ``crivet margin DFLAT_1 --width 2n --corner typ,slow,fast --compare`` on commit 1c6f787 gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - S
     - Window (ns)
     - Widest pulse that window rejects (ns)
     - S from that width
   * - typ
     - 2.295
     - 4.590
     - 2.001
     - 2.294
   * - slow
     - 2.436
     - 4.871
     - 1.997
     - 2.439
   * - fast
     - 2.453
     - 4.906
     - 2.002
     - 2.451

The second search fixes the window found and bisects on the pulse width. The two agree within 0.2%, against the 5% the command allows. signoff's spec row dflat_s_margin (at most 2.5) runs the same search through ``benches/dflat_margin.py`` on the schematic at typ and slow, and gave 2.2949 and 2.4355. The stretch row (at most 2.2) is missed at both corners.

Cases
-----

``crivet margin DFLAT_1 --width 2n --corner typ,slow,fast --cases`` on commit 4d65aa0 ran these cases in a 5.0 ns window (2.5·D) unless a case names another.

.. list-table::
   :header-rows: 1

   * - Case
     - typ
     - slow
     - fast
   * - (a) pulse at the opening edge with the keepers in place: S of that position alone
     -
     -
     - 2.395
   * - (b) 1 ms window with 2.0 ns pulses at 10 ns and 50.01 µs, both values
     -
     - Q correct
     -
   * - (c) t_late, the latest change of D after the opening edge that is still stored (ns)
     - 2.178
     - 2.100
     - 2.061
   * - (c) a change 0.25 ns after t_late
     - lost
     - lost
     - lost
   * - (d) t_cq, opening edge to Q in a clean window, the slower value (ns)
     - 2.103
     - 3.208
     - 1.454
   * - (d) t_res, closing edge to the last Q crossing after a corrupted window, the worst position and value (ns)
     - 0.849
     - 0.945
     - 0.796
   * - (e) 12 ns window, every pulse position and value
     - stored
     - stored
     - stored
   * - keeper recovery, the shortest gap between two 2.0 ns pulses at which the second takes the corrupted line no lower than the first (ns)
     - 1.48
     - 2.11
     - 1.25
   * - Q through a pulse after D is stored: lowest while 1, highest while 0 (V)
     - 3.297, 0.001
     - 2.999, 0.001
     - 3.334, 0.000

t_res lies below t_late at every corner, which a pair of DFLAT_1 stages on alternate clock phases needs. Every case holds at every corner where it was run. The t_cq measure was checked once against the crossing found in the written waveform, and t_late against the widest pulse at the opening edge that a 5.0 ns window rejects (tests/test_margin.py).

Not measured yet
----------------

The layout, the Liberty and Verilog models, the critical charge of each node, the mismatch yield and the figures of the extracted layout are not made yet. signoff/pending lists each of them.
