Filter theory
=============

DFLAT_1 is the double-filter latch of "Soft-Error Filtering: A Solution to the Reliability Problem of Future VLSI Digital Circuits" (Proceedings of the IEEE, May 1986), Section III-C. While CLK is high its set branch integrates D and its reset branch integrates DB, and the quantizer decides by the difference of the two lines. A corrupting pulse of width D moves the wrong branch for D and the right branch for the rest of the window, so the right branch leads as long as the window is long enough. The package module ``crivet.theory`` holds the filter theory of Sections III-B and III-C, against which the branch sizing and the margin bench are read.

Definitions
-----------

Signals are normalised to the supply, so a valid 0 is 0 and a valid 1 is 1.

============== ================================================================================
Symbol         Meaning
============== ================================================================================
D              design pulse width, the longest corrupting pulse that must be rejected (2.0 ns)
S              security margin, the window (setup time) divided by D
u              D/RC for an RC filter, K·D for an integrator of gain K
discrimination output sampled at the end of the window for a valid 1 corrupted by a 0 of width D, less the output for a valid 0 corrupted by a 1 (Fig. 7 of the paper)
A1 to A5       the greatest discrimination of each filter at a given S, over its u or K
============== ================================================================================

For the double filters the output is the set line less the reset line, which is what the quantizer sees, so their discrimination counts both polarities and is twice the signal of one. No filter rejects D unless S > 2 (equations 6 and 7). Every function of ``crivet.theory`` raises ValueError for S at or below 2 and for an S that is not a finite number.

Filters
-------

.. list-table::
   :header-rows: 1
   :widths: 26 12 36 26

   * - Filter
     - Equations
     - Greatest discrimination
     - At
   * - integrator reset to 0
     - 5 to 8
     - A1 = (S - 2)/(S - 1)
     - K·D·(S - 1) = 1
   * - RC filter starting from the complement of the valid value
     - 9 to 12
     - A2 = 2·(S^(-1/(S-1)) - S^(-S/(S-1))) - 1
     - u = ln(S)/(S - 1)
   * - RC filter precharged to 0.5
     - 13 to 15
     - A3 = 2·(S/2)^(-1/(S-1)) - (S/2)^(-S/(S-1)) - 1
     - u = ln(S/2)/(S - 1)
   * - double integrator
     - 16 to 19
     - A4 = 2·(S - 2)/(S - 1)
     - K·D·(S - 1) = 1
   * - double switched-RC filter
     - 20 to 23
     - A5 = 2·(exp(-u) - exp(-(S - 1)·u))
     - u = ln(S - 1)/(S - 2)

Equations 11 to 15 and 23 are garbled or missing in the paper's text, so they were rebuilt from the definitions above. The bound of equation 11 is equation 9 at the u of equation 10, S^(-1/(S-1)) - S^(-S/(S-1)) > 1/2. Its root is S = 4.4035 with u = 0.43555, which the paper prints cut to 0.4355. Equation 13 is the zero of the derivative of the precharged filter's output (1 - 0.5·exp(-(S - 1)·u))·exp(-u). The bound of equation 14 is that output at the u of equation 13, which reaches 1/2 only as S falls to 2, and equation 15 is the discrimination there.

Equation 23 is the derivative of equation 22 in u set to zero, which reduces to (S - 1)·exp(-(S - 2)·u) = 1. The paper states that it has no explicit solution and solves it by Newton's method. It does have one, u = ln(S - 1)/(S - 2). ``crivet.theory.optimum_u`` keeps Newton's method, with a bisection fallback so that any starting value converges, and the tests compare it with the explicit root and with a grid search over u.

The integrators and the switched-RC pair give the same discrimination wherever the pulse lies in the window, because a branch that is not driven holds its value. The single RC filters lose most to a pulse that ends at the sampling instant, which is the case the equations assume. ``crivet.theory.simulate`` integrates each ideal filter in time with a fourth-order Runge-Kutta method, 100 steps for each stretch of constant input, with nine pulse starts from the opening to the closing edge of the window and both polarities, and keeps the worst start of each polarity. At S = 2.2, 2.5, 3, 4.4035 and 5.5 it agrees with every closed form within 1e-6 (tests/test_theory.py).

Curves
------

A4 is twice A1 at every S. A5 rises far faster than A3 above S = 2 and equals A1 at S = 3, where both are 0.5. A2 is negative below S = 4.4035, where no time constant lets the plain RC filter reject D, and it is drawn only above that root.

.. image:: theory_fig9.svg

The curves of Fig. 9 of the paper (A1, A2 and A3), recomputed by ``python3 doc/plots/theory_curves.py`` from the repository root.

.. image:: theory_fig13.svg

The curves of Fig. 13 of the paper (A1 to A5), recomputed by the same script.

The same script prints the tables of this page.

========= ========= ========= ========= ========= =========
S         A1        A2        A3        A4        A5
========= ========= ========= ========= ========= =========
2.5       0.3333    -0.3485   0.0341    0.6667    0.2963
3         0.5000    -0.2302   0.0887    1.0000    0.5000
4.4035    0.7062    0.0000    0.2259    1.4124    0.8485
========= ========= ========= ========= ========= =========

The optimum u of each RC filter:

============= ============= ============= =============
S             Equation 10   Equation 13   Equation 23
============= ============= ============= =============
2.5           0.6109        0.1488        0.8109
3             0.5493        0.2027        0.6931
4.4035        0.4356        0.2319        0.5096
============= ============= ============= =============

Sizing of DFLAT_1
-----------------

The NMOS stack of CLK and D in each branch of DFLAT_1 is drawn with thick-oxide devices and behaves as a current source down to about 1.2 V. A branch is therefore closer to the double integrator of equations 16 to 19 than to the switched-RC pair of equations 20 to 23, and A5 is a lower bound of its discrimination, as the paper says of its Fig. 12. The branch current spreads by a factor of about 2 from the slow to the fast corner, so no single u is the optimum at every corner. In the design review a line sized at the optimum of equation 23 for S = 2.5 had u = 0.85 at the slow corner, 1.31 at the typical corner and 1.76 at the fast corner, where the corrupted line reaches 0 V within the pulse and no window rejects D (row 3).

The line is therefore sized for equation 18 at the fast corner. After a pulse of width D at the opening edge the corrupted line of DFLAT_1 still holds 0.615 V at the fast corner, against the 0.5 V that the design asks. Read as an RC filter, whose line falls as VDD·exp(-t/RC), that level is u = ln(VDD/V) = 1.768 at the fast corner, 1.035 at the typical corner and 0.609 at the slow corner, where equation 23 is checked. Its optimum for S = 2.5 is u = 0.811, so the slow corner lies below the optimum and the typical and fast corners above it:

=============================== ======= ============== ===========
Point                           u       2·(V2 - V1)    Part of A5
=============================== ======= ============== ===========
slow corner                     0.609   0.2856         0.96
optimum of equation 23          0.811   0.2963         1.00
typical corner                  1.035   0.2870         0.97
fast corner                     1.768   0.2003         0.68
=============================== ======= ============== ===========

The levels come from ``python3 benches/dflat_sizing.py`` on the schematic of commit 5859406, and the discriminations from ``crivet.theory.switched_rc_discrimination``. The filter capacitors are three fingers of 1.5/2.0 µm (4.5 µm of width), a quarter less than the first drawing's four fingers, which left the corrupted line at 0.98 V at the fast corner. The smaller capacitor brings the slow corner closer to the optimum, and with the weaker keepers of the datasheet the fast corner keeps its margin although its u lies past the optimum.

The theory assumes ideal switches. Both capacitors start each window fully discharged, and a branch that is not driven floats. In DFLAT_1 the precharge is finite and leaves part of the old value on a line, so S is measured from the opposite stored value after 5.0 ns of precharge (design review, row 2). Each line also has a keeper gated by the other line, which fights the correct branch after a pulse at the opening edge, so the opening edge becomes a worst position that the ideal pair does not have (design review, row 16). The margin bench measures S in that way and includes the opening-edge pulse with keepers at the fast corner.

Simulated discrimination of DFLAT_1
-----------------------------------

The discrimination of the DFLAT_1 schematic is taken at the typical corner for a stored 1 corrupted by a 0 pulse of width D that ends at the closing edge. It is twice (RB - SB)/VDD just before the closing edge, so that it counts both polarities as A4 and A5 do. The figures come from ``python3 benches/dflat_sizing.py`` on the schematic of commit 5859406.

========= ============ ========= =========
S         DFLAT_1      A4        A5
========= ============ ========= =========
2.2       0.295        0.333     0.134
2.5       0.603        0.667     0.296
3.0       0.941        1.000     0.500
3.5       1.019        1.200     0.651
4.0       1.041        1.333     0.770
5.0       1.055        1.500     0.945
========= ============ ========= =========

Up to S = 3.0 the schematic discriminates about as much as the ideal double integrator and far more than the switched-RC pair, because the stack is a current source until the line is low. Above S = 3.5 it saturates near 1.05. A4 takes the best gain K = 1/((S - 1)·D) at each S, so the corrupted branch falls by only 1/(S - 1) of the supply. DFLAT_1 has one fixed gain, sized for D = 2.0 ns at S = 2.5, so its correct line reaches VSS while its corrupted line is still down from the pulse that ends at the closing edge, whatever the window. The figures lie below those of the first drawing (0.724 at S = 2.5 on commit 4afe4b3) while its S is lower (2.154 against 2.277 at the typical corner), because the quantizer decides while the lines fall and not on their difference at the closing edge alone.
