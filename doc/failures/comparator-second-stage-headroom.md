# Comparator: second stage out of saturation

A second-stage pair of 80 µm by 4 µm gave a gain of 3.5 where about 5 was expected.

## Cause

The first stage's outputs sit about 0.2 V below vdd_lv, so the second stage's gates are near 1.0 V at tt. The wide pair ran in weak inversion with only 0.26 V from gate to source, so its sources sat at 0.74 V and its drains had 0.1 V across the pair.

## Fix

A 40 µm by 8 µm pair of the same area needs more gate voltage and lowers its sources, and the load was cut to 15.6 kΩ. The pair keeps at least 0.2 V across it at every corner, and the stage gain is 2.6 to 4.4.
