Hardening rules
===============

The storage pairs of DFLAT_1 are hardened in the layout as the row template describes in its section on ringed storage pairs. The KLayout deck rules/hardening.drc checks those rules on a cell's GDS, and ``crivet check NAME`` runs it on build/gds/NAME.gds after signoff's drawn and model checks.

Storage nodes
-------------

A cell names its storage nodes in cells/NAME/cell.yaml, beside its role or function:

.. code-block:: yaml

   role: latch
   storage: [SB, RB, SQ, RQ]

DFLAT_1 names the lines SB and RB, which carry the decision while CLK is high, and the quantizer outputs SQ and RQ, which hold the stored value while CLK is low. ``storage`` is a non-empty list of distinct net names, none of them VSS or VDD. A cell without the key names no storage nodes. ``crivet check`` and benches/hardening.py pass the list to the deck as ``-rd storage=SB,RB,SQ,RQ``.

Nets and devices
----------------

The deck finds the storage nodes from the layout's own connectivity. Source and drain diffusion is Activ not under GatPoly, and it is connected through Cont, Metal1, Via1 and Metal2. A net is named by a text label in the top cell on Metal1 (8/0 or 8/25) or Metal2 (10/0 or 10/25). The cell must carry a label for every named storage node and for VSS and VDD, each on a metal shape, and no storage node may be on one net with VSS or VDD.

A storage diffusion is source or drain diffusion on a named storage node. Diffusion outside NWell is n+, and diffusion that overlaps NWell is p+. Diffusion that no contact reaches, such as the node between two series gates, belongs to no net and is not a storage diffusion.

A ring is Activ that carries no gate. A p+ ring is tied to VSS, covered by pSD and clear of NWell. An n+ ring is tied to VDD, lies in NWell and is clear of pSD. A ring's Metal1 is the Metal1 that overlaps it.

Rules
-----

.. list-table::
   :header-rows: 1

   * - Category
     - Violation
   * - drain_spacing
     - diffusion on SB and diffusion on RB closer than 2.0 µm edge to edge, or overlapping
   * - drain_missing
     - a storage node has no source or drain diffusion
   * - lines_shorted
     - SB and RB are one net
   * - n_activ_ring
     - a storage n+ diffusion that does not lie in a hole of a p+ ring
   * - p_activ_ring
     - a storage p+ diffusion that does not lie in a hole of an n+ ring
   * - n_metal1_ring
     - a storage n+ diffusion that does not lie in a hole of the Metal1 over a p+ ring
   * - p_metal1_ring
     - a storage p+ diffusion that does not lie in a hole of the Metal1 over an n+ ring
   * - ring_contact_gap
     - two contacts on a ring around a storage diffusion more than 0.50 µm apart edge to edge along the ring

The ring rules hold for every storage diffusion of every named node. drain_spacing and lines_shorted hold between SB and RB only: a list that names neither leaves them out, and a list that names one without the other is an error. A ring opened in Activ or in Metal1 has no hole, so every storage diffusion it was meant to hold is reported. A diffusion outside its Activ ring is outside the Metal1 over it as well, and a PMOS in a p+ ring has no n+ ring and so no Metal1 over one, so each is reported under both rules. Metal1 of the ring that reaches over part of a storage diffusion leaves that diffusion out of the hole, and it is reported even though the ring is closed. The contact gap is checked on every ring, p+ or n+, whose hole holds a storage diffusion, and it is measured by growing every contact on the ring by 0.25 µm. A stretch of the ring that the grown contacts leave uncovered, and that runs across the ring from a hole to the outside or to another hole, is a gap of more than 0.50 µm. The sides of a ring therefore need contacts as well as its strips. Contacts on the site grid (x = 0.24 + 0.48·k) are 0.32 µm apart, and one removed contact leaves 0.80 µm. Parts of a tie strip that lie outside every ring are not checked.

Running the deck
----------------

The deck is run in KLayout's batch mode:

.. code-block:: sh

   klayout -b -r rules/hardening.drc -rd input=build/gds/DFLAT_1.gds -rd cell=DFLAT_1 \
       -rd report=build/check/DFLAT_1/DFLAT_1.lyrdb -rd summary=build/check/DFLAT_1/DFLAT_1.txt \
       -rd storage=SB,RB,SQ,RQ

The report database holds a marker for each violation under its category. The summary, which is also printed, names the cell, the layout and the storage nodes, counts the storage diffusions and the rings whose holes hold them (``storage diffusions 6 n+, 10 p+ in 6 rings`` for DFLAT_1), gives one line per category with its number of violations and ends in the result. Without ``summary`` it is written beside the report.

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
     - the deck could not judge the cell, for example no storage nodes given, SB without RB, a missing or unreadable layout, a missing cell, a missing label or a storage node on a supply net

crivet check
------------

``crivet check NAME [--corner typ,slow]`` runs ``signoff run signoff/crivet.toml --only drc,abutment,lvs,pex,lef,original,logic,liberty,arcs`` with its output in build/check/NAME/signoff, so that a whole sign-off run in build/signoff is not disturbed. It prints signoff's verdict line as it is, followed by the items of NAME that did not pass. Items that name a corner are listed only for the corners given, while signoff itself judges every corner of its configuration. The command then runs the deck on build/gds/NAME.gds into build/check/NAME, on the storage nodes of cells/NAME/cell.yaml, and prints the summary from the storage nodes down. For a cell that names no storage nodes, such as INV_2, it runs no deck and prints one line instead:

.. code-block:: text

   hardening: no storage pair to check in INV_2, because cells/INV_2/cell.yaml names no storage nodes; the deck is not run

That line neither passes nor fails the command, whose exit status then follows signoff alone. benches/hardening.py prints the same line and exits 0.

The command exits 1 on SIGNOFF FAIL or SIGNOFF ERROR, when signoff prints no verdict, on a cell.yaml it cannot read, and on any result of the deck but HARDENING PASS. SIGNOFF OPEN and SIGNOFF PARTIAL are printed and do not fail it. A summary line that it cannot read, a count that disagrees with the result, or an exit status that disagrees with the summary also fails it.

Test layouts
------------

tests/cases/hardening_layouts.py draws two ringed branches side by side, each with one NMOS in a p+ ring and one PMOS in an n+ ring, both rings covered by Metal1 of the same outline. The NMOS drains face each other across the middle ring strip, and each line joins its NMOS drain to its PMOS drain through Via1 and Metal2. In the quantizer cases the PMOS drains are nodes of their own, SQ on the left and RQ on the right, labelled on their Metal1. tests/test_hardening.py writes the cases into the test's own folder and runs the deck on each with the storage nodes the case names: SB, RB, SQ and RQ where the table says quantizer, and SB and RB otherwise.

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
   * - p_ring_open
     - a 0.20 µm slot through the p+ ring
     - n_activ_ring
   * - p_ring_metal1_open
     - a 0.20 µm slot through the Metal1 over the p+ ring
     - n_metal1_ring
   * - n_ring_open
     - a 0.20 µm slot through the n+ ring
     - p_activ_ring
   * - drain_inside_ring
     - the SB drain at the set NMOS's end by the ring, 0.21 µm inside the p+ ring, the least the drawing allows (Act.b 0.21 µm, and pSD.d 0.18 µm to the ring's pSD 0.03 µm past its Activ)
     - pass
   * - drain_outside_ring
     - the set NMOS outside the p+ ring, its SB drain 0.21 µm from the ring's outer edge
     - n_activ_ring, n_metal1_ring
   * - drains_shared
     - RB joined to the SB drain, so both lines hold one diffusion
     - drain_spacing, lines_shorted
   * - quantizer_clean
     - quantizer, otherwise as clean
     - pass
   * - pmos_metal1_open
     - quantizer, a 0.20 µm slot through the Metal1 over the n+ ring, whose Activ is closed
     - p_metal1_ring
   * - pmos_in_p_ring
     - quantizer, the PMOS ring drawn p+ under pSD, tied to VDD
     - p_activ_ring, p_metal1_ring
   * - quantizer_contact_removed
     - quantizer, one contact taken off the n+ ring (0.80 µm)
     - ring_contact_gap
   * - metal1_over_drains
     - 0.20 µm tongues of the ring Metal1 over the lower ends of the SB NMOS and PMOS drains
     - n_metal1_ring, p_metal1_ring
   * - no_sb_label
     - no SB label
     - error
   * - no_sq_label
     - quantizer without the SQ label
     - error
   * - sq_tied_to_ring
     - quantizer, the SQ drain joined on Metal1 to the n+ ring
     - error

A missing layout, a truncated GDS, a cell name that is not in the layout, an empty storage list and a list that names SB without RB are errors as well. ``crivet check`` is tested with a stand-in signoff on the quantizer cases written as DFLAT_1, and on INV_2, which names no storage nodes.
