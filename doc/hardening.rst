Hardening rules
===============

The storage pairs of DFLAT_1 are hardened in the layout as the row template describes in its section on ringed storage pairs. The KLayout deck rules/hardening.drc checks those rules on a cell's GDS, and ``crivet check NAME`` runs it on build/gds/NAME.gds after signoff's drawn and model checks.

Nets and devices
----------------

The deck finds the storage lines from the layout's own connectivity. Source and drain diffusion is Activ not under GatPoly, and it is connected through Cont, Metal1, Via1 and Metal2. A net is named by a text label in the top cell on Metal1 (8/0 or 8/25) or Metal2 (10/0 or 10/25). The cell must carry the labels SB, RB, VSS and VDD, each on a metal shape.

A storage transistor is a gate (GatPoly over Activ) on an Activ shape that holds diffusion of SB or RB. This takes in the precharge PMOS, the keeper and the whole branch stack, because the devices of a stack share one Activ shape. A storage transistor in NWell is a PMOS, and any other is an NMOS.

A ring is Activ that carries no gate. A p+ ring is tied to VSS, covered by pSD and clear of NWell. An n+ ring is tied to VDD, lies in NWell and is clear of pSD.

Rules
-----

.. list-table::
   :header-rows: 1

   * - Category
     - Violation
   * - drain_spacing
     - diffusion on SB and diffusion on RB closer than 2.0 µm edge to edge, or overlapping
   * - drain_missing
     - SB or RB has no source or drain diffusion
   * - lines_shorted
     - SB and RB are one net
   * - nmos_activ_ring
     - a storage NMOS that does not lie in a hole of a p+ ring
   * - pmos_activ_ring
     - a storage PMOS that does not lie in a hole of an n+ ring
   * - nmos_metal1_ring
     - a storage NMOS that does not lie in a hole of a Metal1 shape over a p+ ring
   * - pmos_metal1_ring
     - a storage PMOS that does not lie in a hole of a Metal1 shape over an n+ ring
   * - ring_contact_gap
     - two contacts on a ring around a storage transistor more than 0.50 µm apart edge to edge along the ring

A ring opened in Activ or in Metal1 has no hole, so every storage transistor it was meant to hold is reported. The contact gap is measured by growing every contact on the ring by 0.25 µm. A stretch of the ring that the grown contacts leave uncovered, and that runs across the ring from a hole to the outside or to another hole, is a gap of more than 0.50 µm. The sides of a ring therefore need contacts as well as its strips. Contacts on the site grid (x = 0.24 + 0.48·k) are 0.32 µm apart, and one removed contact leaves 0.80 µm. Parts of a tie strip that lie outside every ring are not checked.

Running the deck
----------------

The deck is run in KLayout's batch mode:

.. code-block:: sh

   klayout -b -r rules/hardening.drc -rd input=build/gds/DFLAT_1.gds -rd cell=DFLAT_1 \
       -rd report=build/check/DFLAT_1/DFLAT_1.lyrdb -rd summary=build/check/DFLAT_1/DFLAT_1.txt

The report database holds a marker for each violation under its category. The summary, which is also printed, names the cell and the layout, counts the storage transistors and rings, gives one line per category with its number of violations and ends in the result. Without ``summary`` it is written beside the report.

.. list-table::
   :header-rows: 1

   * - Result
     - Exit status
     - Meaning
   * - HARDENING PASS
     - 0
     - no violation
   * - HARDENING FAIL N violations
     - 1
     - N markers in the report
   * - HARDENING ERROR reason
     - 2
     - the deck could not judge the cell, for example a missing or unreadable layout, a missing cell or a missing label

crivet check
------------

``crivet check NAME [--corner typ,slow]`` runs ``signoff run signoff/crivet.toml --only drc,abutment,lvs,pex,lef,original,logic,liberty,arcs`` with its output in build/check/NAME/signoff, so that a whole sign-off run in build/signoff is not disturbed. It prints signoff's verdict line as it is, followed by the items of NAME that did not pass. Items that name a corner are listed only for the corners given, while signoff itself judges every corner of its configuration. The command then runs the deck on build/gds/NAME.gds into build/check/NAME and prints the summary from the storage count down.

The command exits 1 on SIGNOFF FAIL or SIGNOFF ERROR, when signoff prints no verdict, and on any result of the deck but HARDENING PASS. SIGNOFF OPEN and SIGNOFF PARTIAL are printed and do not fail it. A summary line that it cannot read, a count that disagrees with the result, or an exit status that disagrees with the summary also fails it.

Test layouts
------------

tests/cases/hardening_layouts.py draws two ringed branches side by side, each with one NMOS in a p+ ring and one PMOS in an n+ ring, both rings covered by Metal1 of the same outline. The NMOS drains face each other across the middle ring strip, and each line joins its NMOS drain to its PMOS drain through Via1 and Metal2. tests/test_hardening.py writes the cases into the test's own folder and runs the deck on each.

.. list-table::
   :header-rows: 1

   * - Case
     - Drawn
     - Result
   * - clean
     - drains 2.40 µm apart, ring contacts on the site grid
     - pass
   * - drain_spacing_inside
     - drains 2.005 µm apart
     - pass
   * - drain_spacing_past
     - drains 1.995 µm apart
     - drain_spacing
   * - contact_gap_inside
     - one gap of 0.495 µm on the p+ ring
     - pass
   * - contact_gap_past
     - one gap of 0.505 µm on the p+ ring
     - ring_contact_gap
   * - contact_removed
     - one contact taken off the site grid of the p+ ring (0.80 µm)
     - ring_contact_gap
   * - middle_strip_bare
     - no contact on the p+ strip between the two holes
     - ring_contact_gap
   * - activ_ring_open
     - a 0.20 µm slot through the p+ ring
     - nmos_activ_ring
   * - metal1_ring_open
     - a 0.20 µm slot through the Metal1 over the p+ ring
     - nmos_metal1_ring
   * - n_activ_ring_open
     - a 0.20 µm slot through the n+ ring
     - pmos_activ_ring
   * - no_sb_label
     - no SB label
     - error

A missing layout, a truncated GDS and a cell name that is not in the layout are errors as well.
