# Comparator: offset after a low-gain first stage

With a two-stage preamplifier ahead of the StrongARM latch, the random offset was 3.0 mV sigma over 20 fixed-seed samples at tt, against 2 mV.

## Cause

The first stage's gain is only about 0.45. Each input pair must stay linear over its 136 mV step, which needs degeneration, and its loads may drop only about 0.17 V before the sense pair leaves saturation with 1.15 V on its gate at vdd_lv 1.08 V. The second stage's offset was therefore multiplied by two at the input, and the latch's offset was divided by a preamplifier gain of only 3 to 6.

## Fix

The preamplifier has four stages. The second stage is a 40 µm by 8 µm pair (320 µm² each), the third a 25 µm by 4 µm pair, and the fourth a short-channel pair for gain. The preamplifier gain is 15 to 93 over the corners and supplies, and the offset is 1.5 mV sigma over 30 samples at tt.
