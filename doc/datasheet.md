# dowqcal datasheet

dowqcal is a Q-band down-converter macro for IHP SG13G2. A double-balanced Gilbert mixer converts 35 to 50 GHz RF against a 27 to 34 GHz LO at −6 dBm to an 8 to 16 GHz IF, and emitter followers drive the IF into 100 Ω differential. At power-up a 5-bit successive-approximation loop sets the mixer's tail current until a replica half-cell drops 400 mV across its rsil load, so that the conversion gain stays at 5 dB or more at every corner. You place one macro per polarization and sub-band in the warm stage of a radio-astronomy receiver, and the search logic (rtl/sar.sv) beside it in the digital area.

Every figure below names its source and the run that made it. "Extracted" means the whole macro in ngspice with mixer_core, replica and if_buffer from their extracted layouts (capacitance only) and every other block from its schematic with estimated wire loads, among them the IF run between the core and the buffer. "Model" means the Verilog-A model of doc/model.md with parameters measured from block runs on those netlists at the same corner. Unless a row says otherwise, the run is the CI run of commit 7bffc0a (`signoff run signoff/dowqcal.toml`), at the four corners of signoff/dowqcal.limits.toml: tt (27 °C, 3.3 V, vdd_lv 1.2 V), slow_cold, slow_hot (3.15 V, vdd_lv 1.08 V) and fast_cold (3.45 V, vdd_lv 1.32 V).

## Block diagram

```
 vdd 3.15-3.45 V                                              vdd_lv 1.08-1.32 V
 rf_p,rf_n --->+------------+  if  +-----------+
               | mixer_core |----->| if_buffer |---> out_p,out_n (100 ohm diff.)
 lo_p,lo_n --->+------------+      +-----------+
            tail_p | | tail_n   (bridged by a MIM)         code[4:0], en
               +------------+ <=== kit buffers ===+-------+        +------------+
               |  tail_dac  |                     | sar   |<= buf =| comparator |<== clk
               +------------+                     | logic |  comp  | preamp and |
                     | tail_rep                   +-------+        | latch      |
               +------------+  rep_c  +-------+  vdd/3, rep_c/3    +------------+
               |  replica   |-------->| sense |----------------------^   ^ ladder taps
               +------------+         +-------+<--- vref 1.2 V ----------+
 bias: LO bias (vdd - 0.5 V), RF bias, follower tail and DAC gate references
```

The sar logic is a separate digital block. It connects to the macro's clk, comp, code4 to code0 and en through kit buffers of your choice, none of them inverting.

## Ports

### Macro

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd | supply | 3.15 to 3.45 V | core, replica, buffers, DAC, bias, dividers |
| vdd_lv | supply | 1.08 to 1.32 V | comparator and DAC switches |
| vss | ground | 0 V | ground and substrate |
| rf_p, rf_n | input | biased on chip | RF bases behind 8.3 Ω stoppers, 1 kΩ to a common-mode centre on each pin; drive from a 100 Ω differential source through off-chip DC blocks of at most 10 pF at a 1 µs vdd ramp (Calibration step 1); any passive common-mode termination |
| lo_p, lo_n | input | biased on chip | LO bases, 110 Ω to a common-mode centre on each pin; −6 dBm available from 100 Ω differential through off-chip DC blocks of at most 10 pF at a 1 µs vdd ramp (Calibration step 1); any passive common-mode termination |
| out_p, out_n | output | common mode 0.93 to 1.25 V | IF into 100 Ω differential through off-chip DC blocks |
| vref | input | 1.2 V | reference for the trim, 4.3 µA |
| clk | input | vdd_lv | comparator clock, 100 MHz |
| code4 to code0 | input | vdd_lv | DAC code from the logic |
| en | input | vdd_lv | turns on the code units of the core's tail; driven by done |
| comp | output | vdd_lv | high when the replica drop is below target, so the trial bit is kept; valid before the next rising clk |

### Logic

| Port | Direction | Use |
|---|---|---|
| clk | input | 100 MHz, the comparator's clock |
| rst_n | input | asynchronous, active low; reset gives code 0 and done 0 |
| comp | input | high keeps the trial bit |
| code[4:0] | output | to code4 to code0 |
| done | output | to en; rises 38 cycles after reset release |

## Electrical characteristics

RF at −40 dBm and LO at −6 dBm, both available from 100 Ω differential, IF into 100 Ω differential, after calibration, unless stated. Min and max are over the four corners, typ is tt.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Supply, vdd | | 3.15 | 3.3 | 3.45 | V | specification |
| Supply, vdd_lv | | 1.08 | 1.2 | 1.32 | V | specification |
| Power while converting | tt | | 84.5 | | mW | extracted, convert |
| Conversion gain | 42 GHz RF, 30 GHz LO, 12 GHz IF | 7.18 | 8.63 | 9.40 | dB | extracted, convert |
| Gain spread | largest distance of a corner from tt | | | 1.46 | dB | extracted, convert |
| Conversion gain, 8 GHz IF | 38 GHz RF, code 11 held, tt | | 9.16 | | dB | extracted, convert_fixed by `make model-band` on commit 7bffc0a |
| Conversion gain, 16 GHz IF | 46 GHz RF, code 11 held, tt | | 7.87 | | dB | extracted, convert_fixed by `make model-band` on commit 7bffc0a |
| Gain without calibration | code 11 held, 42/30/12 GHz | 7.13 | 8.63 | 9.26 | dB | extracted, convert_fixed |
| Conversion gain, band edge | 50 GHz RF, 34 GHz LO, 16 GHz IF, the corner's calibrated code held | 5.35 | 7.53 | 8.76 | dB | extracted, band_edge |
| Gain flatness | 8 to 16 GHz IF, LO 30 GHz | 0.85 | 1.47 | 2.47 | dB | model |
| Conversion gain at −12 dBm LO | 42/30/12 GHz; the model does not show the gain that the transistors lose below −6 dBm of LO, which at −12 dBm is several dB | 6.83 | 8.72 | 9.67 | dB | model |
| Input 1 dB compression | 50 GHz RF, 34 GHz LO | −13.9 | −13.8 | −12.9 | dBm | model |
| LO-to-IF isolation | 30 GHz LO alone, tt, 20 fixed-seed mismatch samples | 31.0 | 42.5 (median) | 54.1 | dB | extracted, isolation |
| RF port, least real part | differential, 1 to 300 GHz, without the source | 15.2 | 19.6 | 21.6 | Ω | extracted, port_impedance |
| RF port, least real part | common mode, 1 to 300 GHz, both sources open | 5.12 | 5.29 | 5.52 | Ω | extracted, port_impedance |
| LO port, least real part | differential, 1 to 300 GHz, without the source | 16.5 | 19.2 | 21.9 | Ω | extracted, port_impedance |
| LO port, least real part | common mode, 1 to 300 GHz, both sources open | 2.77 | 3.76 | 5.10 | Ω | extracted, port_impedance |
| RF and LO common modes, least eigenvalue of the two-port's Hermitian part | 1 to 300 GHz, both sources open | 0.73 | 2.87 | 4.31 | Ω | extracted, port_impedance |
| Output common mode | | 0.93 | 1.16 | 1.25 | V | extracted, bias_levels |
| Output impedance, each side | 12 GHz | 7.9 | 10.5 | 14.9 | Ω | extracted, buffer_rout |
| Highest HBT V_CE, start-up | every corner at vdd 3.45 V, the start-up of Calibration step 1 with a 1 µs ramp and 10 pF DC blocks, logic in reset, RF and LO idle | 1.26 | 1.28 | 1.35 | V | extracted, startup in the CI run of 66a8911 |
| Highest HBT V_CE, converter bench | each corner at its own vdd, from the bench's own 100 ns ramp with 2 pF DC blocks through calibration and conversion | 1.39 | 1.43 | 1.46 | V | extracted, convert |
| Calibration time | from reset release to done | 38 | 38 | 38 | cycles | extracted, calibrate |
| Calibrated code against the best | exhaustive sweep of the replica | 0 | 0 | 1 | LSB | extracted, calibrate |
| Model against transistors | conversion gain, tt | | 0.53 | | dB | model and extracted |

The model reads 0.29 to 0.76 dB above the transistors at the four corners (doc/model.md), so take its flatness and compression figures with that offset in mind. Its low-LO gain is further off: the model does not show the gain that the transistors lose below −6 dBm of LO, which at −12 dBm is several dB. Its LO tanh is saturated at either LO swing, while the transistors' quad switches more slowly on the LO that the inputs' common-mode shunts leave. No transistor run has measured the compression point.

Every row of the specification is met. The project's own rows that stand in signoff/pending are the core's wiring budgets and the comparator's trip error at a hot crossing. The drawn core's wiring adds 14.9 fF to each IF node against 10 fF, 16.0 fF to each RF base node behind its stopper against 8 fF, and more than its budget to the quad's emitter nodes (doc/attempts/core-wiring.md); the gain and isolation rows above hold with it. The comparator misses its trip error with fast devices at 85 °C and vdd_lv 1.08 V, a crossing outside the four corners (doc/failures/comparator-hot-fast-crossing.md). At slow devices with fast passives, another crossing, where the LO's common-mode shunts cost most, the calibrated gain is 5.05 dB, 3.58 dB below typical, and the band edge 3.97 dB (crossings/findings.md). Where the specification has RF cross IF at right angles, the drawn core keeps its IF lines away from the RF lines altogether, and the extracted capacitance between them is zero (wiring_rf_if_coupling in signoff/core.toml).

## Driving the ports

Drive the RF and LO inputs from 100 Ω differential sources through off-chip DC blocks; the macro biases both on chip. Each input takes any passive termination, in the differential mode and in common mode: a balun with a grounded centre tap, a pin's bond wire, a distribution network whose common mode reaches ground through an inductance, or a common mode left open. The port bench holds this at every corner and at the five crossings of doc/crossings.md. Both differential real parts are positive from 1 to 300 GHz (rf_port_resistance, lo_port_resistance), and the two inputs' common modes, taken together as one two-port with both sources open, are passive from 1 to 300 GHz (common_mode_passivity), which covers every pair of passive common-mode terminations of the two inputs at once. The time-domain run of doc/common-mode-stability.md shows each input's common mode ringing down on 0.5 to 3.9 nH a pin, idle and converting.

The common modes are damped on chip by a 110 Ω shunt on each LO pin and a 1 kΩ shunt on each RF pin, each pair to a centre held to vss by 0.5 pF, and by a 4.5 Ω damper behind 4 pF on each tail of the core. The LO shunts load the LO port with 220 Ω differential, which takes 3 to 4 dB of LO swing at the bases and is counted in every gain figure above, and the RF shunts take about 0.3 dB of RF. The conversion gain and the figures above hold for the 100 Ω differential source; a source of another impedance changes the gain but not the stability.

Drive the IF output into 100 Ω differential through off-chip DC blocks. The output's differential and common-mode real parts are positive from 1 to 300 GHz without its load (out_port_resistance, and the printed out_port_common_resistance), so the output is stable on any passive load.

## Calibration

1. Ramp vdd, vdd_lv and vref from 0 V with rst_n low, vdd over at least 1 µs, and let the DC blocks of the RF and LO inputs settle. Each RF and LO pin may have a DC block of up to 10 pF. For a larger block, ramp vdd over at least 100 ns for each pF of block. The core carries only the DAC's fixed 13 units until en rises.
2. Release rst_n with clk running at 100 MHz. The benches calibrate with RF and LO idle; no run has calibrated with the LO present.
3. The logic waits 2 cycles. Then, for each bit from the MSB, it sets the bit, waits 5 cycles for the replica, the dividers and the comparator's preamplifier to settle, and keeps the bit where comp was high at the decision latched in the cycle before.
4. After 38 cycles (380 ns) done rises, en turns on the code units of the core's tail, and the code holds until the next reset.

| Step | Cycles at 100 MHz | Time |
|---|---|---|
| reset release to first trial | 2 | 20 ns |
| each of the five bits | 7 | 70 ns |
| reset release to done | 38 | 380 ns |

While vdd ramps, the collectors follow it through the rsil loads, but each base charges its DC block through a 2 kΩ feed from the bias, so the quad's emitters lag. A faster ramp or a larger block can take the quad above the 1.5 V limit. At slow devices, −20 °C and vdd 3.45 V the startup bench on commit 3b10275, with the extracted core, replica and buffer, reads 1.35 V through 1 µs with 10 pF blocks and 1.34 V through 10 µs with 100 pF, but 2.42 V through 1 µs with 100 pF, 2.34 V through 100 ns with 10 pF and 1.55 V through 100 ns with 2 pF (doc/failures/startup-ramp-vce.md; each point by `signoff sim signoff/dowqcal.toml startup --corner slow_cold --at vdd=3.45 --at ramp=R --at block=C`).

The converter benches ramp the supplies in 100 ns with 2 pF DC blocks and release reset 100 ns after the ramp, to keep their runs short. That start-up is theirs alone and is not one that the macro allows, and the calibration rows come from it; no run has calibrated after a 1 µs ramp. The search keeps the highest code whose replica drop lies below the trip point, which the ladder sets half an LSB above 400 mV of core drop, so the core's drop ends about half an LSB from 400 mV, further by the comparator's trip error and the replica's match to the core. To recalibrate, for a change of temperature for example, pull rst_n low for one cycle and release it; the IF is lost for the 380 ns of the search and the tail's settling after en rises.

## Figures

![Conversion gain over IF](figures/gain_over_if.png)

Conversion gain over the IF band at tt, LO at 30 GHz: the model (line) with the parameters of the CI run of 7bffc0a, and the transistors with the extracted core and buffer at 8, 12 and 16 GHz (squares, code 11 held, convert_fixed by `make model-band` on commit 7bffc0a at 8 and 16 GHz and the CI run at 12 GHz).

![Conversion gain over the band](figures/gain_over_band.png)

Conversion gain over the band at tt and slow_hot, LO at −6 dBm. The lines are the model with each corner's parameters at that corner's temperature, one line for each IF of 8, 10, 12, 14 and 16 GHz over the RF that keeps the LO within 27 to 34 GHz. The squares are the transistors with the extracted core and buffer at 42 GHz RF and 12 GHz IF (convert, calibrated), and the diamonds at 50 GHz RF and 16 GHz IF (band_edge, the corner's calibrated code held), all from the CI run of 7bffc0a. The gain falls as RF and IF rise, so the band's far corner, 50 GHz RF against a 34 GHz LO, is its lowest point: 7.53 dB at tt and 5.35 dB at slow_hot on the transistors, where the model reads 8.14 and 5.82 dB.

![Conversion gain over LO power](figures/gain_over_lo_power.png)

Conversion gain over LO power at tt, 42 GHz RF and 12 GHz IF: the model with the parameters of the CI run of 7bffc0a. The model does not show the gain that the transistors lose below −6 dBm of LO, which at −12 dBm is several dB, so the curve does not describe the macro at low LO drive.

![IF output over RF input](figures/output_over_input.png)

IF output power over RF input power at tt, 50 GHz RF and 34 GHz LO, with the 1 dB compression point: the model with the parameters of the CI run of 7bffc0a.

![LO-to-IF isolation of the mismatch samples](figures/isolation_samples.png)

LO-to-IF isolation of the 20 fixed-seed mismatch samples at tt, transistors with the extracted core and buffer, CI run of 7bffc0a.

![The drawn mixer core](figures/core_layout.png)

The drawn mixer_core, from the GDS of `make gds` (layout/plot.py): loads at the top, the quad's common-centroid cross, the transconductor row with a bypass MIM between the emitters of each neighbouring p and n pair, the base stoppers where RF enters from the west, the tail bars and the bridge MIM at the bottom. doc/layout.md describes it and the drawn IF buffer (doc/figures/buffer_layout.png).

The plots are made by `make datasheet-figures RUN='CI run of 7bffc0a' POINTS='8:9.16 12:8.63 16:7.87' SIGNOFF_RUN=...` from the CI run's build/signoff/dowqcal/spec, which calls measure/figures.py and takes each corner's temperature from signoff/dowqcal.limits.toml; the layout pictures by `make layout-figure`.
