# Comparator: trip error with ff devices at 85 C and vdd_lv 1.08 V

The crossing runs found the trip error out of its 1.4 mV bar at the top sense common mode. It is still open, and the comparator is unchanged.

| Run | 0.98 V | 1.035 V | 1.09 V |
|---|---|---|---|
| fast_hot_low (ff, bcs, 85 C), vdd_lv 1.08 | -0.13 mV | 0.99 mV | 5.84 mV |
| fast_devices_slow_passives (ff, wcs, 85 C), vdd_lv 1.08 | -0.24 mV | 1.61 mV | 8.0 mV |

The 8.0 mV is the edge of the bench's ±8 mV search, so the error there is at least that. At vdd_lv 1.32 V both corners stay under 0.7 mV. The row comparator_trip_hot_fast (fast_cold at 85 C and vdd_lv 1.08 V) keeps the case, and reads 5.84 mV.

## Cause

The sense pair leaves saturation. At fast_hot_low with 1.09 V of common mode, sense_p sits at 1.158 V and its drain at 0.893 V. The input device has 0.278 V across it against a saturation voltage of 0.329 V, and its output conductance is 41 µS against a gm of 192 µS. The reference pair, 94 mV lower, keeps 0.355 V against 0.323 V. The sense pair therefore converts its 136 mV step with less current than the reference pair, and the trip moves positive.

The first stage's load drop comes from the bias current, (vdd_lv - Vgs of the bias diode) / R. It is largest at ff and 85 C, where the bias diode's gate voltage is lowest (0.483 V), and that is also where the input threshold is lowest (0.167 V). The drop is 0.187 V there. The sense pair needs about 0.14 V or less.

## Attempts

Each attempt was run on the trip bench at both crossings with vdd_lv 1.08 V, with the gains taken from two operating points at tt, vdd_lv 1.08 V and 1.035 V of common mode.

| Change | fast_hot_low | fast_devices_slow_passives | First stage gain at tt | Preamplifier gain at tt | Offset sigma, 30 samples |
|---|---|---|---|---|---|
| none | 5.84 mV | 8.0 mV | 0.41 | 20.6 | 1.99 mV, recorded in comparator-overload-recovery.md |
| first stage loads 2.5 k | 1.56 mV | not run | not run | not run | not run |
| inputs 5 by 8 µm | -3.56 mV, tails in triode | not run | not run | not run | not run |
| inputs 7 by 5.6 µm | 1.97 mV | 3.88 mV | 0.34 | 16.9 | not run |
| inputs 6 by 6.6 µm, loads 2.9 k | -1.38 mV, tails in triode | 0.52 mV | 0.27 | 12.8 | not run |
| the same, bias diode and tails three times wider, bias resistor 180 µm | 0.91 mV | 2.10 mV | 0.28 | 14.0 | not run |
| the same, loads 2.2 k, degeneration 1.3 k | 0.21 mV | 0.48 mV | 0.25 | 8.8 | 3.18 mV |
| the same, no degeneration, loads 2.5 k | 0.72 mV | 1.03 mV | 0.33 | 14.5 | not run |
| the same, second stage loads 5.2 k | not run | not run | 0.33 | 14.5 | 2.29 mV |
| the same, second stage pair 28 by 8 µm | not run | not run | 0.33 | 9.4 | 2.51 mV |

Wider tails on a wider bias diode took the first stage tails out of triode, so the inputs could take a higher overdrive. A lower first stage drop then held the trip within 1.4 mV at both crossings. The smaller drop cut the first stage gain. It also raised the second stage's gates until that pair went into triode (0.177 V across it against 0.200 V at tt), so the preamplifier gain fell from 20.6 to 9 to 15. The offset sigma was then 2.29 mV at best, against 2 mV and the 1.99 mV of the design before. Kickback, decision time and trim_offset were not run on any attempt, as none held the offset.

## Left open

A fix must lower the first stage drop only where the input threshold is low, or it must win offset back after the first stage. Two directions remain untried:

- A bias current that falls with the input device's threshold, so that the load drop follows it across corners.
- A larger second stage pair, which needs the calibrate bench to show that it still recovers from the 16 LSB trial within a trial (doc/failures/comparator-overload-recovery.md).
