# Isolation: LO leak from the transconductors' mismatch

The first build gave 21.7 dB of LO-to-IF isolation in the worst of its 20 fixed-seed samples at tt, against 30 dB. Six samples fell below 30 dB and the median was 33.4 dB.

## Cause

Runs with the code held at 11 and the LO alone, with and without the kit's HBT mismatch, gave 28.7 to 38 dB with it and 58 to 73 dB without. The LO at the core's output followed the DC imbalance of the two transconductor sides, which the quad commutates to f_LO: (4/pi) times the imbalance times R_L, 11 mV for 108 uA. The kit draws each instance's area with a sigma of 10 %, so eight instances a side still left about 1.3 mV of pair offset.

## Fix

The DAC's core part is split into two matched halves, one for each transconductor side, and mixer_core has two tail ports, tail_p and tail_n, bridged by a 1 pF MIM that is a short across the RF band. At DC each side's current is set by its own hv half, so the transconductors' offset only moves the tail nodes. Each quad device is built of two Nx 1 instances, which averages the C_BC mismatch that couples the LO straight into the IF nodes. The same split made it possible to go from eight transconductor instances a side to four, which the gain's spread needed (doc/gain-margin.md).

## Contributors after the fix

Each line is the isolation bench (benches/isolation.sp, code held at 11) with its 20 samples at tt, on the schematic with estimated wire loads, run while designing before commit 0682360 replaced mixer_core by its drawn layout. The CI run of commit c220a18 gives 37.9 dB in the worst sample on the extracted core, and `--schematic` on that commit, whose hand-written core has no wire loads, gives 32.6 dB. The contributors were found with mm_ok=0 on one group of devices at a time, in a scratch copy of the cells that is not part of the project.

| Devices without mismatch | Worst (dB) | Second (dB) | Median (dB) | Sample 16 (dB) | Sample 11 (dB) |
|---|---|---|---|---|---|
| none | 34.2 | 37.3 | 48.5 | 34.2 | 53.5 |
| quad, 8 instances | 41.8 | 43.6 | 50.5 | 49.6 | 46.0 |
| transconductors, 8 instances | 40.6 | 44.8 | 51.0 | 40.6 | 54.1 |
| loads, 36 rsil units | 36.4 | 40.3 | 45.9 | 45.1 | 36.4 |
| DAC core halves, 12 hv devices | 34.4 | 36.9 | 49.1 | 34.4 | 57.7 |

The worst sample (16) owes most of its leak to the quad: with the quad matched it rises to 49.6 dB. The transconductors' share rides on the emitter nodes' 2f_LO current and their capacitance mismatch, and the loads' mismatch turns the common-mode LO current into a differential one. The DAC halves' own mismatch hardly matters. The contributions add with their own phases, so a matched group can also lower a sample (sample 11 falls to 36.4 dB with matched loads). With eight transconductor instances a side the worst sample was 40.4 dB. The four-instance design leaves 4.2 dB for the drawn core's LO-to-IF coupling, which the layout holds to 0.5 fF or less.
