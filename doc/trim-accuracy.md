# Trim accuracy

The trim loop stops where the replica's load drop, divided by three, equals the ladder's step of 5/43.5 of vref. Two resistor dividers in cells/sense.spice take vdd/3 (sense_p) and rep_c/3 (sense_n) to the comparator, so any difference between their ratios moves the trip point by about three volts times that difference. As the specification asks, the dividers are built of matched rhigh units, w 8u l 416u, 52 squares or about 71 k each, and draw 15.4 µA at 3.3 V. Each unit covers 3330 µm², sixteen times the first build's unit.

Each divider carries three MIM capacitors, one across each unit, that divide a step by three at once, so the tap follows rep_c as fast as the replica moves. The ladder is 43 rhigh units of w 4u l 18.2u, about 6.35 k each, and one of half length at its foot, so the taps are 5 of 43.5 units apart. The divider current flows through the replica's load and not the core's, so this puts the core's trip half an LSB above 400 mV (doc/gain-margin.md).

| Device | Size | Value | Reason |
|---|---|---|---|
| divider unit, six instances | rhigh w 8u l 416u, 3330 µm² | 71 k | 15 µA at 3.3 V, 0.087 % σ a unit |
| top capacitor, across the upper unit | cap_cmim 72.83 × 72.83 µm | 7.97 pF | the middle one plus twice the middle node's 0.32 pF |
| middle capacitor, across the middle unit | cap_cmim 69.83 × 69.83 µm | 7.33 pF | the bottom one plus the tap's 0.47 pF |
| bottom capacitor, tap to vss | cap_cmim 67.47 × 67.47 µm | 6.84 pF | sets the scale against the MIM corners |
| ladder unit, 43 instances and one of half length | rhigh w 4u l 18.2u, 73 µm² | 6.35 k | 0.05 LSB σ between the taps |

The supply divider carries the same three capacitors as the replica divider. The divider resistors take about 20 000 µm² and the six capacitors about 29 500 µm².

## Normal operation

You read the trip point with the bench trim_offset. It drives rep_c from a source through the replica's 400 Ω, bisects the drop on the comparator's second decision, and prints the drop at rep_c where comp flips. The design value is 3·vref·5/43.5, 413.79 mV at vref 1.2 V, and the error is printed in LSB of load drop (one code moves the replica current by 41.25 µA, 16.5 mV across 400 Ω). The bench also splits the error into the dividers' share, the ladder's share and the comparator's share, all read at the taps, and then steps rep_c by 0.4 V with the clock stopped to time the tap.

| Figure | Meaning | Row |
|---|---|---|
| trip_drop_mv | drop vdd − rep_c at the trip point | |
| trip_design_mv | 3·vref·5/43.5 | |
| trip_error_lsb | (trip_drop − design) / 16.5 mV | trim_trip_point, −1 to 1 LSB, every one of 20 samples at tt |
| divider_share_lsb, ladder_share_lsb, comparator_share_lsb | the error's parts | printed |
| divider_settle_ns | sense_n within a quarter LSB of drop of its operating point after a 0.4 V step of rep_c and back | divider_settle, at most 10 ns at every corner |

Run it at one corner with its 20 samples, or without mismatch:

```
signoff sim signoff/dowqcal.toml trim_offset --corner tt -j 2 --out build/trim2/offset
signoff sim signoff/dowqcal.toml trim_offset --corner slow_cold --samples 0 --out build/trim2/nom_slow_cold
```

## Results

All figures below are schematic simulations of sense and comparator (neither is drawn). The 20 samples at tt come from `signoff sim signoff/dowqcal.toml trim_offset --corner tt` on the cells of commit 0682360; the CI run of commit c220a18 gives the same trip errors, −0.66 to +0.87 LSB.

| Figure | Over the 20 samples |
|---|---|
| trip_error_lsb | −0.66 to +0.87 LSB, 0.45 LSB σ, none outside ±1 LSB |
| worst sample | sample 8, +0.87 LSB (comparator +1.03, dividers −0.29, ladder +0.13) |
| divider_share_lsb | 0.21 LSB σ, −0.42 to +0.33 |
| ladder_share_lsb | 0.053 LSB σ, −0.09 to +0.13 |
| comparator_share_lsb | 0.43 LSB σ, −0.83 to +1.03 |
| divider_settle_ns | 5.13 to 5.21 ns |

Without mismatch (`--samples 0`) the trip error and the settling are these.

| Corner | trip_error_lsb | divider_settle_ns |
|---|---|---|
| tt | −0.026 | 5.16 |
| slow_cold | +0.011 | 5.54 |
| slow_hot | +0.011 | 5.53 |
| fast_cold | −0.046 | 5.77 |

The settling is now set by rep_c itself, which sees 400 Ω into the top capacitor's third, about 2.8 pF with the resistor's own capacitance. comparator_kickback reads 0.020 mV at tt and 0.049 mV at slow_cold, both at the ladder tap ref_p, and the sense taps kick by less than 1 µV. calibrate reached the best code at tt (code 11, 38 cycles), with mixer_core and replica as the other cells stood, and was not run at the other corners.

Each design of the dividers was run with seeds 1 to 20 at tt. The number of cap_cmim instances changes the order of the draws, so rows with different capacitors are other parts. The divider σ is that of one divider's ratio, and its LSB share is that of the two dividers' difference in load drop, from the kit's mismatch coefficients (rhigh 5 % µm, rppd 1.5 % µm).

| Divider unit and ladder | σ per divider | Divider share (σ) | σ of the trip error | Worst of 20 samples | Outside ±1 LSB | Settling at tt |
|---|---|---|---|---|---|---|
| rhigh w 2u l 104u, ladder w 2u l 9u, first build | 0.29 % | 0.76 | 1.01 LSB | −1.69 LSB | 8 | 52.8 ns |
| rhigh w 4u l 210u, ladder w 2u l 9u | 0.14 % | 0.42 | 0.64 LSB | −1.08 LSB (sample 8) | 1 | 68.5 ns |
| rppd w 1.2u l 335u with MIM pairs, ladder w 2u l 9u, dropped | 0.071 % | 0.195 | 0.48 LSB | −0.91 LSB (sample 5) | 0 | 2.4 ns |
| rhigh w 8u l 416u with three MIM each, ladder w 2u l 9u | 0.071 % | 0.21 | 0.47 LSB | +1.005 LSB (sample 8) | 1 | 5.2 ns |
| rhigh w 8u l 416u with three MIM each, ladder w 4u l 18.2u, final | 0.071 % | 0.21 | 0.45 LSB | +0.87 LSB (sample 8) | 0 | 5.2 ns |

The rppd dividers met both rows but were dropped, since the specification asks for matched rhigh dividers. The first two rows ran before the bench read the settling against the operating point, and the first before it printed the shares. The last two rows have the same draws, as only the ladder's sizes differ, and the larger ladder halves the ladder's share in every sample. doc/failures/trim-divider-mismatch.md has the steps.

## Special cases

- The MIM corners move every capacitor by 10 %, but not the resistors' own 160 fF at each unit end or the comparator input. This leaves about 50 fF out of balance at the tap and 60 fF at the middle node at the slow and fast corners. The capacitors are sized so that this stays within the band, and they hold for 30 fF more or less on sense_n at every corner (table below). If the layout puts more than that on a tap, divider_settle_ns jumps to tens of nanoseconds. Retune the capacitors then, and keep the supply divider's three equal to the replica divider's.
- Larger divider units do not fit. At 32 times the first build's area (w 11.3u l 588u) the capacitors must double, and the tap then settles in 10.2 ns at tt and 11.0 ns at slow_cold, over the row.
- The comparator's offset, not the dividers, sets the spread. In sample 8 the comparator alone trips 1.03 LSB high, and the row holds there only because the dividers' draw lies 0.29 LSB the other way. Better-matched dividers would push that sample out. Taking the trip error as normal with 0.43 LSB σ (0.37 comparator, 0.21 dividers, 0.05 ladder), about one set of 20 parts in three holds one beyond 1 LSB, and with perfect dividers and ladder still about one in eight. Any change to the instances in sense or comparator redraws the samples, so rerun the 20 samples after one. Halving the comparator's offset is the lever that remains.
- The in-loop settling of sense_n after a 16 LSB code step (30.2 ns at tt with the rppd dividers, from a one-off copy of dac_settle that is not kept) has not been rerun with the rhigh dividers. The load on rep_c rose from about 1.4 pF to 2.8 pF, which adds about 0.6 ns to its 400 Ω time constant.

The capacitor tolerance comes from a scratch copy of trim_offset with a capacitor added on sense_n, at each corner without mismatch (divider_settle_ns).

| Added on sense_n | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| −40 fF | | 34.7 | 5.47 | |
| −30 fF | 5.11 | 5.50 | 5.49 | 5.17 |
| none | 5.16 | 5.54 | 5.53 | 5.77 |
| +30 fF | 5.42 | 5.57 | 5.57 | 7.28 |
| +40 fF | | | | 12.4 |
