# Layout: DRC spacing traps of the first draw

The first GDS of the replica failed four of the kit's rules, and a later core draw a fifth.

| Rule | Cause | Fix |
|---|---|---|
| EXTB.b (0.31 um) | Stacked rsil units 6.98 um apart left their EXTBlock 0.02 um apart | Units 6.9 um apart, so that the blocks overlap and merge, with the poly heads still 0.2 um apart (Gat.b asks 0.18) |
| V1.b1, V2.b1, V3.b1 (0.29 um) | Via arrays larger than 3 by 3 cuts at the plain 0.22 um space | Every array in layout/core.py uses 0.29 um |
| pSD.b (0.31 um) | npn13G2 cells 0.3 um apart, whose pSD ends at the cell's edge | Transconductor pitch 7.1 um, cells 0.4 um apart |
| M4.b (0.21 um) | An IF join on Metal4 0.2 um from a via stack's Metal4 pad | Join moved; the joins were later replaced by the two IF bars |

The main deck's rule list in the kit's docs leaves out the b1 and c1 via rules; they are in docs/extra_rules.md of the kit's DRC folder.
