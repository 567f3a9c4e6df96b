# Gain margin and spread

The trim holds the load drop at 400 mV, so at low frequency the gain follows R_L/(R_E + r_e + v_T/I) with R_L/R_E fixed by matched rsil. What it cannot hold is everything that happens at 42, 30 and 12 GHz: the IF pole follows R_L and the node capacitance, the HBTs' speed follows their process corner, current density and temperature, and the followers' current follows the rppd reference and vdd. The specification allows 2 dB of spread from typical (gain_spread_db); the project aims at 1.5 dB (gain_spread_margin_db in signoff/dowqcal.toml), both on the extracted signal path after calibration.

The design now bypasses the transconductors' degeneration with four 39 fF MIMs, each between the p and n emitters of two neighbouring transconductors, and puts an 8.3 ohm rppd stopper in series with each RF port. The bypass lowers the emitter impedance at 42 GHz most where rsil is highest (85 C, res wcs), so the RF transconductance rises where the trimmed current and the IF pole fall. Its zero, R_E C, tracks rsil as the IF pole R_L C_node does. The bypass also makes the bases regenerative in the differential mode between about 25 and 100 GHz, and the stoppers keep the RF port's real part positive at every corner and crossing (the rows rf_port_resistance, lo_port_resistance and out_port_resistance). Until the inputs' common mode was damped the bypass ran from each emitter to its tail, eight 45 fF MIMs, which acted in common mode too; the section [The bypass between the sides](#the-bypass-between-the-sides) gives the change and doc/common-mode-stability.md the damping.

## Where the spread comes from

The core_gain bench (benches/core_gain.sp) drives the core, the buffer and the bias block at an ideal tail trimmed to 400 mV of load drop, and splits the gain into three voltage ratios: EMF to the RF ports at 42 GHz (input), RF ports to the core's output at 12 GHz (core), and core output to the 100 ohm load (buffer). Rerun it with `make core_gain CORNER=slow_hot`. The rows below are from the drawing of commit be3a920 (the core before the bypass, extracted, with the schematic buffer and its estimated wire loads), run while designing on a scratch copy.

| Tones (RF/LO/IF GHz) | Corner | Input (dB) | Core (dB) | Buffer (dB) | Gain (dB) |
|---|---|---|---|---|---|
| 42/30/12 | tt | −1.54 | 5.42 | −2.16 | 7.74 |
| | slow_hot | −1.82 | 4.05 | −2.57 | 5.68 |
| 20/12/8 | tt | −0.57 | 6.15 | −2.10 | 9.50 |
| | slow_hot | −0.69 | 5.45 | −2.43 | 8.35 |

The gain is the sum of the three ratios and 6.02 dB, because it compares the power delivered into 100 ohm with the power available from a 100 ohm source. At 20/12/8 GHz the corners lie 1.14 dB apart, at 42/30/12 GHz 2.06 dB. The core's IF pole, 27.0 GHz at tt and 18.8 GHz at slow_hot (core_pole), alone costs 0.74 dB more at slow_hot at 12 GHz; the trimmed low-frequency gain about 0.35 dB; the transconductors' speed at 42 GHz about 0.3 dB; the followers 0.42 dB, of which 0.2 dB is their current, 5.76 mA at slow_hot against 7.11 mA at tt (buffer_rout).

## Levers, measured

Each line is one change to a scratch copy of that extracted netlist, run with core_gain at the ideal trimmed tail at tt and slow_hot, and for the last candidates at slow_cold, fast_cold and the two crossings of passives against devices (slow devices with fast passives, sdfp, and the reverse, fdsp; doc/crossings.md). The RF port's real part is the least over 1 to 300 GHz at the four corners and the two crossings, from a deck of the form of benches/port_impedance.sp, taken per side (half the differential figure that the bench now prints). None of these copies is committed.

| Change | tt (dB) | slow_hot (dB) | tt − slow_hot (dB) | Other corners and crossings (dB) | RF port's least real part (ohm) |
|---|---|---|---|---|---|
| none | 7.74 | 5.68 | 2.06 | slow_cold 6.66, fast_cold 9.20, sdfp 5.80 | 8.0 |
| IF nodes 5 fF lighter (a negative capacitor standing in for less wiring) | 7.85 | 5.88 | 1.97 | | |
| IF nodes 10 fF lighter | 7.98 | 6.07 | 1.91 | | |
| followers held at tt's 7.1 mA at slow_hot (reference resistor shortened for the run) | | 5.89 | | fast_cold held at 7.24 mA: 9.10 | |
| R_L 75 ohm (four strings a side) at 10.8 mA, R_E as it is, before the medium step of the tones' start | 6.09 | 4.52 | 1.57 | | |
| the same with five transconductors a side (R_E 10 ohm) | 6.93 | 5.21 | 1.73 | slow_cold 5.59, fast_cold 8.26, sdfp 4.37 | 2.1 |
| every rsil unit 37.5 ohm, so the whole core at 1.33 times the current | 6.97 | 5.37 | 1.60 | slow_cold 5.53, fast_cold 8.20, sdfp 4.24 | 7.6 |
| bypass 30 fF a unit to its tail | 8.39 | 6.68 | 1.71 | fast_cold 9.58, sdfp 6.14 | −0.3 |
| bypass 45 fF | 8.86 | 7.29 | 1.57 | fast_cold 9.88, sdfp 6.39 | −4.2 |
| degeneration doubled (two units), no bypass | 5.13 | | | | 6.1 |
| degeneration doubled, bypass 40 fF, 25 ohm ideal stopper | 7.71 | 6.51 | 1.20 | slow_cold 6.70, fast_cold 8.11, sdfp 4.78 | −8.1 |
| degeneration doubled, bypass 35 fF, 25 ohm ideal stopper | 7.33 | 6.16 | 1.17 | sdfp 4.52 | −5.7 |
| bypass 45 fF, 12.5 ohm ideal stopper | 8.55 | 6.91 | 1.64 | slow_cold 7.43, fast_cold 9.67, sdfp 6.01 | 2.4 |
| bypass 45 fF, 12.5 ohm rppd stopper | 8.40 | 6.74 | 1.66 | slow_cold 7.25, fast_cold 9.52, sdfp 5.88 | 3.0 |
| bypass 45 fF, 12.5 ohm rsil stopper | 8.51 | 6.75 | 1.75 | sdfp 6.06 | 4.1 |
| bypass 30 fF between each ep and en pair instead of to the tails, 12.5 ohm rppd stopper | 9.11 | 7.37 | 1.74 | sdfp 6.43 | 3.6 |
| bypass 100 fF in series with one rsil unit | 9.36 | 7.26 | 2.10 | | −3.0 |

Less R_L at more current moves the IF pole up but costs level, and the HBTs, already near their fastest current density at the cold corners, lose speed there when the current rises, so slow_cold and the sdfp crossing fall below 5 dB. Doubling the degeneration and bypassing it narrows the spread most, to 1.2 dB, but the bypass is weakest where rsil and the MIM are both at their low corner, and the sdfp crossing fell to 4.5 to 4.8 dB. A single unit with a 45 fF bypass raises every corner and crossing, and its negative resistance at the bases is what the stopper has to cancel. The stopper's own temperature coefficient matters: rsil's +3100 ppm/K raises it at slow_hot and cost 0.09 dB of spread against rppd. A bypass with a resistor in series loses the compression, because the resistor does not track the corner of R_E times C.

The trim's quantization was sized from the runs below instead of by a new DAC: a finer LSB also needs the ladder's half-LSB offset moved (cal_code_error would reach 2 LSB at fast_cold with the present ladder), and the trip point sits in cells/sense.spice, which the comparator's redesign will change next.

## The bypass and the stoppers, drawn

layout/core.py draws a 45 fF MIM over each transconductor's unit and the two rppd stoppers at the west end of the base lines (doc/layout.md). Each line below is the extracted netlist of a drawing, with the schematic buffer and its estimated wire loads until the buffer was drawn, then the drawn buffer.

| Drawing | core_gain tt, slow_hot (dB) | convert tt, slow_cold, slow_hot, fast_cold (dB) | Spread from tt (dB) |
|---|---|---|---|
| bypass and 12.5 ohm stoppers, schematic buffer with 8 fF IF run (not committed) | 7.91, 6.28 | 8.00, 6.82, 6.49, 9.01 | 1.51 |
| 8.3 ohm stoppers (commit 64ff04d) | 7.85, 6.26 | | |
| the same with the buffer drawn and the IF run estimated for its place (commit e1fe506) | 8.22, 6.68 | 8.30, 7.17, 6.87, 9.24 | 1.42 |
| with the code held at 11 (convert_fixed), the same commit | | 8.30, 6.79, 7.13, 9.05 | 1.51 |

The drawn stoppers cost about 0.5 dB of level at every corner against the same core with ideal stoppers: their 24 um inner pads and the longer base lines put 16 fF on each base node (doc/attempts/core-wiring.md). A wider, lower-valued rppd raised the spread's margin by 0.05 dB and cost 0.06 dB of level, because its pads grew with it. The drawn buffer and its place north-west of the core took 0.37 dB at tt and 0.42 dB at slow_hot back, mostly from the 8 fF IF run estimate that the schematic carried.

The RF port's least differential real part on the drawn core is 13.0 ohm at tt, 15.9 at slow_cold, 17.0 at slow_hot and 10.3 at fast_cold (port_impedance), and 8.5 ohm at the crossing of fast devices with slow passives (doc/crossings.md). Its common-mode real part reads about -11 ohm, on the bench's ideal tails, and the LO port's about -14 ohm, as it did before the bypass (-39 and -14 ohm), so both ports need a resistive common-mode termination (doc/design_review.rst, B4).

## The bypass between the sides

The inputs' common-mode damping (doc/common-mode-stability.md) takes 3 to 4 dB of LO swing and some RF, and the band edge at slow_hot fell toward 5 dB with it. A bypass between the two sides acts on the differential RF only, so the common modes see the plain rsil degeneration, and a capacitance C across a pair is 2C to the virtual ground for each emitter. Each line holds each corner's calibrated code, with the damping in place and the tones of convert and of band_edge, on the extracted netlist of a 42 fF drawing whose four MIMs were resized in a scratch copy; layout/core.py now draws 39 fF.

| Bypass | tt, 42/30/12 GHz (dB) | slow_hot, 42/30/12 GHz (dB) | tt − slow_hot (dB) | slow_hot, 50/34/16 GHz (dB) |
|---|---|---|---|---|
| 30 fF across each pair | 8.04 | 6.63 | 1.41 | |
| 39 fF across each pair | 8.50 | 7.03 | 1.46 | 5.20 |
| 42 fF across each pair | 8.62 | 7.13 | 1.49 | 5.28 |

The bypass sets the band edge against the spread: each 3 fF adds about 0.08 dB at the band's far edge at slow_hot and 0.025 dB to the spread, and 39 fF leaves both rows some margin.

## Crossings

The four corners pair slow HBTs with slow passives and fast with fast. The bypass's zero follows the passives, so at the crossings of devices against passives it widens the range that it narrows at the corners. At an ideal trimmed tail, slow devices with fast passives give 5.80 dB and fast devices with slow passives 9.67 dB, 2.42 dB below and 1.45 dB above tt's 8.22 dB (`make crossings` on commit 6651ecb), where the first crossing lay 1.94 dB below tt before the bypass. After calibration the first crossing gave 5.83 dB, 2.47 dB below tt, and its band edge 4.76 dB, under the project's 5 dB. The inputs' common-mode damping costs most there, since its LO shunts take LO swing where the HBTs are slow and cold: on the design with the damping the crossing gives 5.23 dB at the ideal tail, 5.05 dB after calibration and 3.97 dB at the band edge (crossings/findings.md). A smaller bypass does not cure it. On scratch copies of the drawn core with the schematic buffer, the crossing's distance below tt and the corners' spread were:

| Bypass a unit | tt − slow_hot (dB) | tt − crossing (dB) |
|---|---|---|
| 45 fF, as drawn | 1.61 | 2.50 |
| 30 fF | 1.73 | 2.29 |
| 15 fF | 1.91 | 2.10 |

The crossing is slow because its HBTs are slow and its trimmed current is the highest of all (10.7 mA, fast rsil at -20 C), which the trials with more current above showed to cost speed at -20 C. A bypass whose capacitance followed the HBT corner instead of the MIM's would act where the HBTs are slow, but an Nx 1 npn13G2's junctions hold 1 to 3 fF at this bias (its operating point at tt), so 45 fF a unit would take over a hundred dummy devices.

## Quantization of the trim

The calibrated gain sits above the ideal-tail gain by 0.08 dB at tt and 0.19 dB at slow_hot on commit e1fe506, because calibrate ends on code 11 and code 9 there, each a little above 400 mV of core drop. One code moved the gain by about 0.35 dB before the bypass. The ladder trips half an LSB above 400 mV for the core, since the replica also carries the sense divider's current: with the ladder's trip at 409 mV of replica drop, the core's own trip sat only a quarter LSB above 400 mV and slow_hot ended on code 8 with 387 mV across the core's loads; the ladder now trips at 413.8 mV (5 of 43.5 units). The replica's own drop at code 9 is 409.5 mV at slow_hot, so calibrate reports that code as 1 LSB from the replica's closest code (8, 392.3 mV), within the specification's 1 LSB.

## Result

The figures of this section come from the CI run of commit 7bffc0a, the design with the inputs' common-mode damping and the bypass between the sides. On the extracted signal path (mixer_core, replica and if_buffer drawn) the calibrated gain is 8.63 dB at tt, 7.36 at slow_cold, 7.18 at slow_hot and 9.40 at fast_cold: 1.46 dB of spread against the project's 1.5 dB and the specification's 2 dB, and slow_hot 2.18 dB above the 5 dB row. With the code held at 11 the spread is 1.50 dB. The band edge reads 5.35 dB at slow_hot. Before the damping (CI run of 61663a0) the calibrated gain was 8.30, 7.17, 6.87 and 9.24 dB, 1.42 dB of spread, and the band edge 5.17 dB at slow_hot.

## Earlier designs

The first design (split tail, eight 150 ohm instances a side, followers at 5 mA) gave 6.53 dB at tt and 4.39 dB at slow_hot on the schematic with estimated wire loads. Four 50 ohm instances a side at 1 mA each, which run each HBT nearer its fastest f_T and halve the RF input capacitance, and followers at 7 mA a side took it to 8.20 and 6.44 dB; cutting R_E further bought level and widened the spread. Once drawn (commit 2e83b5a), the core carried 14.9 fF of wiring on each IF node and 17.9 fF on each quad-emitter node against budgets of 10 and 16 fF, and the CI run of commit 8cfb7c1 gave 7.87, 6.80, 5.92 and 9.24 dB, 1.94 dB of spread. The tables of those runs are in this file's history (commit cc72341).
