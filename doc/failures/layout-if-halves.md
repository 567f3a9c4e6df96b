# Layout: IF nodes drawn in two halves

LVS of the first core draw found 16 npn13G2 and 12 rsil in the layout against 12 and 10 in the schematic (parallel instances counted as one), and ports lo_p and lo_n each with two npn13G2 bases more than the schematic.

Cause: the axis mirror puts the four IF lines over the quad in the order if_p, if_n, if_p, if_n. The fan-out joined each line to the load strings above it, but nothing joined the west if_p line to the east one, or the two if_n lines, so each IF node was two nets and the parallel quad instances no longer merged.

Fix: the two halves of each node meet on a bar of their own under the loads. The if_p bar is on Metal1 south of the if_n bar on Metal2, so the if_p lines stop first and the if_p strings reach their bar under the if_n bar, and nothing crosses on one layer.
