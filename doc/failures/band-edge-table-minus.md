# Band edge: code table read the cold corners' temperature wrong

A first run of the code table of benches/band_edge.sp in a small circuit found no row for slow_hot at 85 C, and ngspice warned of vector limits.

## Cause

The table's temperatures stood on one `compose ... values 27 -20 85 -20` line. ngspice reads a number followed by a negative number as a subtraction, so the vector held 7 and 65 instead of four temperatures, and the rows no longer lined up.

## Fix

The deck writes each negative value in parentheses, `(-20)`, and says why beside the table. tests/test_band_edge.py runs the table at the vdd and temperature of every corner of signoff/dowqcal.limits.toml and checks that each finds its own row and code.
