Row template
============

Every row cell sits on the site ``CrivetSite``, 0.48 µm wide, and is 19 tracks of 0.42 µm tall (7.98 µm). Heights are given as y from the VSS boundary. The height is set by the ringed storage pairs of DFLAT_1. Their NMOS is limited to 1.21 µm per finger by the NWell edge, which is the same in every cell, so the height only sets the PMOS. 19 tracks leave 2.74 µm for it, enough for Wp = 2.7 µm beside Wn = 1.2 µm, where 18 tracks would leave 2.32 µm.

The rails are VSS at y = 0 and VDD at y = 7.98 µm on Metal1, 0.62 µm wide and centred on the cell boundary, so that flipped rows share them.

Every cell with devices carries its own ties. A p+ Activ strip 0.30 µm tall is centred on the VSS boundary and an n+ strip on the VDD boundary, both across the full cell width, with contacts under the rails at x = 0.24 + 0.48·k. Contacts of two different cells that meet across a rail fall on one grid, which avoids partial contacts (Cnt.a, Cnt.b). FILL_1 carries the rails, NWell, pSD and ThickGateOx but no Activ.

NWell runs from y = 3.15 µm to 8.75 µm and 0.62 µm past each side, which is NW.e1 around the n+ strip. pSD covers the PMOS band from 3.15 to 7.80 µm, 0.10 µm past each side, and the VSS strip from −0.18 to 0.18 µm, 0.18 µm past each side. The wider overhang of the VSS strip keeps pSD.c1 at a row end and gives a one-site cell 0.30 µm² of pSD there, over pSD.k (0.25 µm²). The wells and implants of abutted cells overlap and merge.

ThickGateOx covers the cell grown by 0.27 µm in x and 0.42 µm in y. TGO.a requires 0.27 µm past every Activ, and the tie strips cross the boundary by 0.15 µm. The grown regions of abutted and flipped cells overlap, so they merge into one region and TGO.e and TGO.f (0.86 µm) hold across cell edges. The kit's DigiBnd marker is not drawn, so the full thick-oxide values apply (NW.c1 and NW.d1 0.62 µm, not 0.31 µm).

Because every diffusion lies within one cell height of both ties, LU.a and LU.b (20 µm) are met inside each cell and the TAP cell does not guard latch-up. The tap pitch is 40 µm, past the widest planned cell, and ``crivet cell`` refuses a cell wider than the pitch less one site (39.52 µm).

Logic cells
-----------

Logic cells place their NMOS between 0.58 and 2.53 µm and their PMOS between 3.77 and 7.40 µm. Gate contacts and the poly joining the two devices go in the 1.24 µm between them.

==========================================  ===========  ========  =================================
Band                                        Height (µm)  Top (µm)  Rule (µm)
==========================================  ===========  ========  =================================
p+ tie strip, upper half                    0.15         0.15
pSD past the strip                          0.03         0.18      pSD.c1 0.03
pSD to the NMOS gate                        0.40         0.58      pSD.j1 0.40
NMOS Activ                                  1.95         2.53
NMOS Activ to the NWell edge                0.62         3.15      NW.d1 0.62
NWell and pSD edge to the PMOS Activ        0.62         3.77      NW.c1 0.62
PMOS Activ                                  3.63         7.40
pSD past the PMOS gate                      0.40         7.80      pSD.i1 0.40
pSD to the n+ tie strip                     0.03         7.83      pSD.d1 0.03
n+ tie strip, lower half                    0.15         7.98
NWell past the boundary                     0.77         8.75      NW.e1 0.62 past the strip
==========================================  ===========  ========  =================================

Ringed storage pairs
--------------------

The two filter branches of DFLAT_1 are the storage pairs. Each NMOS sits in a closed p+ Activ ring and each PMOS in a closed n+ ring, both covered by a closed Metal1 ring. The outer ring strips are the cell's tie strips, and the inner strips lie at the ends of the logic bands next to the NWell edge (2.23 to 2.53 µm and 3.77 to 4.07 µm). The limits are ``rings.nmos_max`` and ``rings.pmos_max`` in template.yaml.

==========================================  ===========  ========  ============================================
Band                                        Height (µm)  Top (µm)  Rules (µm)
==========================================  ===========  ========  ============================================
outer p+ strip to the NMOS Activ            0.58         0.58      strip 0.15, pSD.c1 0.03, pSD.j1 0.40
NMOS Activ                                  Wn ≤ 1.21    1.79
NMOS gate contacts to the inner p+ strip    0.44         2.23      Cnt.e 0.14, Cnt.a 0.16, Cnt.d 0.07, Gat.d 0.07
inner p+ strip                              0.30         2.53
inner p+ strip to the NWell edge            0.62         3.15      NW.f1 0.62
NWell edge to the inner n+ strip            0.62         3.77      NW.e1 0.62
inner n+ strip                              0.30         4.07
inner n+ strip to the PMOS Activ            0.59         4.66      pSD.d1 0.03, pSD.i1 0.40, gate contacts 0.44
PMOS Activ                                  Wp ≤ 2.74    7.40
PMOS Activ to the outer n+ strip            0.58         7.98      pSD.i1 0.40, pSD.d1 0.03, strip 0.15
==========================================  ===========  ========  ============================================

The fixed bands take 4.03 µm, so a pair at the limits has Wn + Wp = 3.95 µm per finger. The gates are contacted at their inner ends, because the rails cover the outer ends. Each gate contact carries Via1, because the closed Metal1 ring lets no net out on Metal1. The poly pad sets the gap to the inner strip at 0.44 µm, which also covers pSD.j1 and pSD.c1 (0.43 µm). The ring's Metal1 is 0.16 µm wide over the strip's contacts, because a Via1 pad on the gate contact (V1.a 0.19, V1.c 0.01) then needs 0.435 µm to keep M1.b (0.18 µm) to the ring, while a ring covering the whole strip would need 0.505 µm. Below the PMOS the gap is 0.59 µm, which leaves 0.15 µm in reserve. At the source and drain ends the ring strip is 0.21 µm from the device Activ (pSD.d or pSD.c 0.18, then pSD.c1 or pSD.d1 0.03). The drains of the two branches are at least 2.0 µm apart.

Side edges
----------

The bands above hold at the side edges of every cell, and shapes inside keep these margins to the side edge so that any two cells abut in either orientation.

=============================  ===========  ======================================================
Shape                          Margin (µm)  Reason
=============================  ===========  ======================================================
any Activ but the tie strips   0.11         Act.b 0.21 to a neighbour's Activ
p+ Activ in NWell              0.08         pSD.c 0.18 with the pSD overhang of 0.10 at a row end
PFET gate                      0.30         pSD.i1 0.40 with the pSD overhang of 0.10 at a row end
other gates                    0.125        Gat.b1 0.25 to a neighbour's gate
Metal1 but the rails           0.09         M1.b 0.18 to a neighbour's Metal1
ring pSD of DFLAT_1            0.20         pSD.j1 0.40 to a neighbour's NMOS gate at 0.20
=============================  ===========  ======================================================

The overhangs of NWell, pSD and ThickGateOx fill a gap only when a cell stands in it. A gap of one site breaks pSD.b and one of two sites breaks TGO.e, so every gap in a placed row must be filled with FILL_1 or FILL_4.

Floor plan
----------

.. image:: template_floorplan.png
   :alt: floor plan of the DFLAT_1 storage pairs in their rings

The floor plan shows DFLAT_1 at 40 sites with both branches at the limits, a stack of two 0.45 µm gates with Wn = 1.21 µm and a precharge PMOS with Wp = 2.74 µm. The sources of the two pairs face each other and the branch drains are 4.74 µm apart. It is drawn with plain boxes and without contacts or vias, so it is not a DRC-clean layout. The script doc/floorplan.py draws it from template.yaml and the kit's rule values when run from the repository root as ``$PYTHON_EXE doc/floorplan.py`` or ``klayout -zz -r doc/floorplan.py``, and also writes build/doc/template_floorplan.gds.
