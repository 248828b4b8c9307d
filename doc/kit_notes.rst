Kit notes
=========

These are facts about the IHP SG13G2 kit (0.3.0, under ``$PDK_ROOT/ihp-sg13g2``) and its tools that the library depends on. Each was read in the kit's files or seen in the run that it names.

DigiBnd and the digital rules
-----------------------------

The kit's layout rules, in their section on digital design, relax the NWell and contact rules for thick-oxide devices inside the DigiBnd marker (16/0). The KLayout deck implements them in two places. The main deck holds NW.f1.digibnd and Cnt.c.digibnd, with values in its rule table (sg13g2_tech_default.json). The maximal deck, which run_drc.py runs unless ``--disable_extra_rules`` is given, holds NW.c1.dig, NW.d1.dig and NW.e1.dig, with the values written into the deck. The maximal deck takes an Activ polygon as digital when it is not wholly outside DigiBnd, and it fills holes in DigiBnd before it does so. The main deck uses DigiBnd as drawn. signoff's drc check runs the maximal deck as its extra part, whose log (build/signoff/crivet/drc/extra.log) counts NW.c1.dig and NW.e1.dig.

Generated NWell under DigiBnd
-----------------------------

Magic's generator sg13g2::sg13_hv_pmos_draw draws NWell 0.62 µm around the PMOS Activ, the analog enclosure NW.c1. Inside DigiBnd the template's NWell edge lies only 0.31 µm below the PMOS band (NW.c1.dig), so the generated NWell reaches 0.31 µm below the template's edge. Beside a cell without a PMOS at that place, for example TAP or FILL_1, this leaves a step in the merged NWell that NW.b (0.62 µm) reports as a notch. ``crivet.layout`` therefore drops the generated NWell (31/0) of every device and draws only the template's. The generated pSD reaches 0.40 µm past the PMOS Activ in y, which is the template's pSD edge, and is kept.

This was seen on the 17-track INV_2 (Wp = 3.48 µm, two fingers): with the generated NWell kept, ``signoff run signoff/crivet.toml --only drc,abutment`` passed drc and failed abutment on NW.b, first at the junction of FILL_1 and TAP at y = 2.615 µm. With it dropped, both pass.

Running the kit's DRC
---------------------

run_drc.py with ``--mp=N`` for N above 1 runs each of the main deck's tables as a KLayout process of its own, and each reads the layout again. On the rows of benches/tapless_rows.py (5,000 polygons) that took 160 s of CPU with ``--mp=2`` against 28 s with ``--mp=1``, where one process runs every table and the maximal deck runs after it. The rule set is the same in both.

Simulation
----------

ngspice loads the kit's OSDI models through the kit's .spiceinit, which it finds beside the deck or in ``SPICE_USERINIT_DIR``, and the models expect ``PDK=ihp-sg13g2``. The environment of the machines sets PDK to another kit, so every bench run sets it itself.
