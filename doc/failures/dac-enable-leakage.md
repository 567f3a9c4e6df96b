# Tail DAC: core leakage with enable low

At ff, 85 °C and 3.15 V the disabled core still drew 1.44 µA from the tail, against 1 µA.

## Cause

With en low the core's sources float up until the hv devices carry only the leakage of the 1024 µm enable switch, so the tail current equals that leakage. A longer enable switch (0.2 µm, widened to keep its drop) leaked more, 6.2 µA.

## Fix

A small lv PMOS driven by en lifts the core's common source node to vdd_lv while the core is disabled. The hv devices then see a negative gate-source voltage, and the enable switch leaks from vdd_lv instead. The tail leakage is now a few pA at every corner and at the crossing above.
