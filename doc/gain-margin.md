# Gain margin and spread

The gain rows are judged on the extracted core, so the schematic carries estimated wire loads on every net that the drawn core will carry: 8 fF on each of rf_p, rf_n, lo_p and lo_n, 10 fF on each core output node, 8 fF more on the IF run to the followers, 6 fF on each quad emitter node and 15 fF on each tail node. With those in place the schematic must reach 5.6 dB at every corner with at most 1.7 dB of spread from tt, so that the drawn core has room for its wiring.

## Stage by stage

The core_gain bench (benches/core_gain.sp) drives the core, the buffer and the bias block at an ideal tail trimmed to 400 mV of load drop, and splits the gain into three voltage ratios: EMF to the RF bases at 42 GHz (input), RF bases to the core's output at 12 GHz (core), and core output to the 100 ohm load (buffer). Rerun it with `make core_gain CORNER=slow_hot`.

The table below comes from runs on the schematic with its estimated wire loads, made while designing, before commit 0682360 replaced mixer_core and replica by their drawn layouts; no commit holds that schematic, so `--schematic` on a later commit gives the hand-written core without wire loads instead. The first design's rows ran on a scratch copy of the cells with a deck of the same form as core_gain.

| Design | Corner | Input (dB) | Core (dB) | Buffer (dB) | Gain (dB) |
|---|---|---|---|---|---|
| split tail, 8 × 150 ohm a side, followers 5 mA | tt | −2.28 | 5.18 | −2.39 | 6.53 |
| | slow_hot | −2.70 | 4.00 | −2.93 | 4.39 |
| as built: 4 × 50 ohm a side, followers 7 mA | tt | −1.47 | 5.76 | −2.11 | 8.20 |
| | slow_hot | −1.74 | 4.67 | −2.51 | 6.44 |
| | slow_cold | −1.64 | 5.06 | −2.29 | 7.16 |
| | fast_cold | −1.24 | 6.44 | −1.80 | 9.42 |

At slow_hot the first design lost 2.1 dB against tt: 0.4 dB at the input, where the transconductors' input capacitance grows with the wcs corner, 1.2 dB in the core, and 0.5 dB in the followers. About 0.3 dB of the core's share is the trimmed low-frequency gain, R_L/(R_E + r_e + v_T/I) a side, because v_T rises and the trimmed current falls. The rest is the output pole, whose R_L is 35 % higher at slow_hot, and the slower HBTs at 85 C and a quarter less current.

## Levers, measured

Each line is one run of the core and buffer at tt and slow_hot at the trimmed tail, with the wire loads above, on a scratch copy of the cells (schematic, made while designing, not committed).

| Change from the first design | tt (dB) | slow_hot (dB) | tt − slow_hot (dB) |
|---|---|---|---|
| none | 6.53 | 4.39 | 2.14 |
| R_E 100 ohm, 8 instances a side | 8.06 | 5.75 | 2.31 |
| the same, followers Nx 4 | 7.56 | 5.30 | 2.26 |
| the same, followers Nx 6 | 7.91 | 5.64 | 2.27 |
| R_E 100 ohm, followers at 1.2 times the current | 8.17 | 5.93 | 2.24 |
| R_E 100 ohm, followers at 1.5 times the current | 8.26 | 6.07 | 2.19 |
| R_E 100 ohm, 6 instances a side | 7.21 | 5.16 | 2.05 |
| R_E 50 ohm, 4 instances a side | 8.03 | 6.14 | 1.89 |
| the same, followers at 1.3 times the current | 8.14 | 6.34 | 1.80 |
| the same, followers at 1.6 times the current | 8.18 | 6.42 | 1.76 |
| the same, followers Nx 12 at 1.6 times | 8.26 | 6.38 | 1.88 |
| 4 instances, followers 1.3 times, 0.5 pF bridge | 8.20 | 6.37 | 1.83 |

Cutting R_E buys absolute gain but widens the spread, because r_e and v_T/I then weigh more. What narrows it is current density in the transconductors: four Nx 1 instances at 1 mA each instead of eight at 0.5 mA halve the RF input capacitance and run each HBT nearer its fastest f_T, which helps most at 85 C. The split tail keeps their DC offset out of the LO leak, so fewer instances cost isolation only through the quad-emitter path (doc/failures/isolation-offset.md). The follower current helps slow_hot more than tt, with diminishing returns past 7 mA; the design takes 7 mA a side (13 mW more at tt). Larger followers load the core's output node and lose more than they gain.

## Whole circuit, schematic with wire loads

The convert bench (ramp, calibration and conversion) on this schematic with its wire loads:

| Corner | Code | Core drop (mV) | Gain (dB) |
|---|---|---|---|
| tt | 11 | 401.9 | 8.21 |
| slow_cold | 17 | 399.2 | 7.16 |
| slow_hot | 8 | 387.2 | 6.43 |
| fast_cold | 13 | 395.3 | 9.36 |

The spread from tt is 1.78 dB (tt to slow_hot), 0.08 dB above the 1.7 dB aim and within the specification's 2 dB. Of it, 0.27 dB is the trim's quantization at slow_hot, where code 9 would put the replica 0.6 mV above its trip point and the core ends 13 mV below 400 mV. Power at tt is 84.5 mW. The figures above were made by `signoff sim signoff/dowqcal.toml convert` on the schematic with estimated wire loads, before the core was drawn and before commit 0682360; no commit holds that schematic.

## Extracted core

Once drawn, mixer_core and replica lost their estimated wire loads and every bench simulates their extracted netlists. The drawn core carries more than the estimates on two nets that had no budget: the quad-emitter nodes qe_p and qe_n, and the IF lines once they were widened for the kit's current density (doc/attempts/core-wiring.md). A scratch copy of the schematic with the first drawing's qe capacitance (16.5 fF to ground and 11.7 fF between qe_p and qe_n, against 6 fF) lost 0.46 dB at tt and 0.82 dB at slow_hot, 0.31 and 0.56 dB of it from the coupling alone, because the differential RF current into the quad's emitters sees the coupling twice. On the third drawing (commit 0682360) the core_gain bench gave 7.69 dB at tt and 5.58 dB at slow_hot at the ideal trimmed tail, with the core stage 1.43 dB apart against 1.09 dB on the schematic. The drawing in the project, whose wiring is sized segment by segment for the hot current, gives 7.81 dB at tt (input −1.51, core 5.44, buffer −2.15 dB) and 5.77 dB at slow_hot (−1.77, 4.09, −2.56 dB) in the CI run of commit c220a18.

The buffer was tried again on the third drawing (commit 0682360, core_gain at the ideal trimmed tail, tt and slow_hot, a scratch copy of if_buffer):

| Follower | tt (dB) | slow_hot (dB) | tt − slow_hot (dB) |
|---|---|---|---|
| Nx 8 at 7 mA (as built) | 7.69 | 5.58 | 2.10 |
| Nx 6 at 7 mA | 7.52 | 5.46 | 2.06 |
| Nx 8 at 8.5 mA | 7.74 | 5.68 | 2.05 |
| Nx 6 at 8.5 mA | 7.58 | 5.56 | 2.02 |
| Nx 4 at 7 mA | 7.13 | 5.08 | 2.06 |

None moves the spread by more than 0.08 dB, and each costs gain or 10 mW, so the buffer stays as built.

The trim also decides the spread: one code moves the gain by about 0.35 dB, and the replica drops about 4.7 mV more than the core's loads because the divider current flows only through it. With the ladder's trip at 409 mV of replica drop, the core's own trip sat only a quarter LSB above 400 mV, and slow_hot ended on code 8 with 387 mV across the core's loads. The ladder now trips at 413.8 mV (5 of 43.5 units), half an LSB above 400 mV for the core, and slow_hot ends on code 9 with about 405 mV. The replica's own drop at code 9 is 409.5 mV, so calibrate reports that code as 1 LSB from the replica's closest code (8, 392.3 mV), within the specification's 1 LSB.

## Result

The CI run of commit c220a18 gives, on the extracted core, 7.87 dB at tt, 6.80 dB at slow_cold, 5.92 dB at slow_hot and 9.24 dB at fast_cold after calibration, so the spread from tt is 1.94 dB against the specification's 2 dB, and 7.86, 6.47, 6.12 and 9.04 dB with the code held at 11. The schematic with the hand-written core and no wire loads gives 1.49 dB of spread. The schematic aim of 1.7 dB with wire loads was missed by 0.08 dB, and the extracted core keeps 0.06 dB of margin to the specification.
