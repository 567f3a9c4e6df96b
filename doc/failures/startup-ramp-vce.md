# Quad V_CE on a fast supply ramp

The converter benches ramp vdd, vdd_lv and vref from 0 V in 100 ns with 2 pF DC blocks on the RF and LO pins, and hbt_vce passed through that start-up at every corner (at most 1.46 V). Run at slow devices, -20 °C and vdd 3.45 V, the same start-up put 1.546 V across a quad device at the end of the ramp, with the logic in reset and RF and LO idle (startup bench, `signoff sim signoff/dowqcal.toml startup --corner slow_cold --at vdd=3.45 --at ramp=100n --at block=2p`). hbt_vce runs each corner at its own vdd, so no power-up met slow devices at 3.45 V, and the crossings run no start-up there. The documents named no ramp and no block size, so the datasheet's figure covered only the benches' own start-up.

## Cause

While vdd ramps, the collectors of the quad and of the transconductors follow vdd through the rsil loads. The bases take their bias from lo_bias and rf_bias through the bias block's 2 kΩ feeds, and must first charge the off-chip DC blocks and the 0.5 pF common-mode centres. The DAC's fixed 13 units already flow, so the emitters lag vdd, and the quad device from if_n to qe_n carries the excess at the end of the ramp. The lag grows with the block and with the slope of the ramp.

## Fix

The circuit is unchanged. The datasheet and the README now name a start-up: a vdd ramp of at least 1 µs with DC blocks of at most 10 pF on each RF and LO pin, and for a larger block a ramp of at least 100 ns for each pF. The startup bench holds that start-up to 1.5 V at every corner with vdd at 3.45 V (startup_vce), and prints the benches' 100 ns ramp with 2 pF blocks at slow_cold and 3.45 V as a stretch row (startup_vce_fast_ramp), which misses 1.5 V.

Highest HBT V_CE from the startup bench on commit 3b10275, logic in reset, RF and LO idle from 50 Ω a side, at slow devices, -20 °C, vdd 3.45 V and vdd_lv 1.08 V, on the extracted core, replica and buffer, each row by `signoff sim signoff/dowqcal.toml startup --corner slow_cold --at vdd=3.45 --at ramp=R --at block=C`:

| Ramp | Block on each pin | V_CE |
|---|---|---|
| 100 ns | 2 pF | 1.546 V |
| 200 ns | 2 pF | 1.365 V |
| 100 ns | 10 pF | 2.342 V |
| 500 ns | 10 pF | 1.465 V |
| 1 µs | 10 pF | 1.346 V |
| 1 µs | 20 pF | 1.460 V |
| 2 µs | 20 pF | 1.344 V |
| 1 µs | 100 pF | 2.419 V |
| 10 µs | 100 pF | 1.342 V |

In the CI run of 66a8911, through 1 µs and 10 pF at vdd 3.45 V, the four corners read 1.283 V (tt), 1.346 V (slow_cold), 1.259 V (slow_hot) and 1.308 V (fast_cold), and `make startup` on b1f03fb and 3b10275 gives 1.468, 1.546, 1.477 and 1.460 V through 100 ns and 2 pF. Every peak is in the same quad device at the end of the ramp; once the bases settle it reads 1.14 to 1.25 V.
