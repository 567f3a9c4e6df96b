# Band edge: code table read the cold corners' temperature wrong

A first run of the code table of benches/band_edge.sp in a small circuit found no row for slow_hot at 85 C, and ngspice warned of vector limits.

## Cause

The table's temperatures stood on one `compose ... values 27 -20 85 -20` line. ngspice reads a number followed by a negative number as a subtraction, so the vector held 7 and 65 instead of four temperatures, and the rows no longer lined up.

## Fix

The deck writes each negative value in parentheses, `(-20)`, and says why beside the table. The table now lives in benches/lib/calibrated_code.spice, which band_edge and the port and kick benches share, and tests/test_calibrated_code.py runs it at the vdd, temperature and crossing number of every corner of signoff/dowqcal.limits.toml and every crossing of crossings/crossings.toml and checks that each finds its own row and code.
