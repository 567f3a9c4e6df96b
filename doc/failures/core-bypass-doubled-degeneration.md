# Mixer core: doubled degeneration with a bypass at the crossings

Two rsil units in each transconductor's emitter with a 35 to 40 fF bypass narrowed the spread from tt to slow_hot to 1.17 to 1.20 dB at an ideal trimmed tail, but the gain at slow devices with fast passives and -20 C fell to 4.5 to 4.8 dB, under the 5 dB of signal_path_gain, and the RF port's real part reached -5.7 to -8.1 ohm at the opposite crossing.

## Cause

The bypass's effect follows the product of R_E and C, and both are at their smallest at fast passives and -20 C, where the HBTs are slow. The doubled degeneration then stands almost unbypassed and costs its full 6 dB of low-frequency gain against the single unit.

## Fix

One unit a transconductor with a 45 fF bypass, which raises every corner and crossing; the crossing of slow devices with fast passives now gives 5.80 dB at an ideal tail and 5.83 dB after calibration (doc/crossings.md).
