# Common-mode stability of the inputs

The RF and LO pins of dowqcal are the bases of the transconductors and of the quad, each fed from the bias block through 2 kΩ, and the two common modes meet at the quad's emitters. Both differential real parts stay positive (port_impedance), so no differential termination can make the macro oscillate. The common mode of each input is regenerative over a wide band, though, and a lossless common-mode path such as a balun's grounded centre tap or a pin's bond wire can make both inputs oscillate together. This page shows you how to test that in the time domain, how a case is judged, what the test found before and after the common-mode damping, and how the damping was sized.

## The bench

The bench common_mode_kick (benches/common_mode_kick.sp) runs the whole macro on DC supplies. It holds the code that calibration picks at the corner, from the table in benches/lib/calibrated_code.spice, with en high from the operating point on. The clock stays low through the kit buffer, vref comes through 100 Ω, and the IF output drives its usual load (benches/lib/if_load.spice). Both inputs are terminated in the same way at once, as in an array.

| Part | Value |
|---|---|
| DC block on each pin | 2 pF |
| common-mode path behind each DC block | an ideal inductance L to ground, 0.5, 1, 2.2 or 3.9 nH |
| across the two inductor nodes of each input | 100 Ω, with the source in series when converting |
| kick | 20 fC into each input at 1 ns, 10 fC into each pin, a trapezoid of 5 ps edges and a 15 ps top |
| idle mode | no tones |
| converting mode | LO at 30 GHz and −6 dBm available, RF at 42 GHz and −40 dBm, each a 100 Ω differential EMF |
| run | 13 ns, so 12 ns after the kick, gear with reltol 1e-4, 0.5 ps maximum step |

Because each source sits in series with its 100 Ω between the two inductor nodes, the common mode sees only L in both modes. The inductors are ideal parts of the bench, not of the IP.

## Running it

Run every case with

```
make cm-ringdown
```

The target draws the layouts (`make gds`), builds the logic, and then runs common_mode_kick at tt and slow_cold for each L in each mode, 16 cases, 4 at a time on one core each. It echoes each command. An idle case takes about 3 minutes and a converting case, which runs the circuit twice, about 6 to 7 minutes, so the whole set takes about 20 to 25 minutes. Each case writes its own folder build/ringdown/CORNER-L-MODE and signoff's output to build/ringdown/CORNER-L-MODE.log. At the end the target writes build/ringdown/table.md, and it fails if any case gave no figures.

You can narrow the set, for example `make cm-ringdown RINGDOWN_CORNERS=tt RINGDOWN_MODES=idle`, or run one case by hand.

```
signoff sim ringdown/ringdown.toml common_mode_kick -j 1 --corner tt --at inductance=1n --at converting=1 --out build/ringdown/tt-1n-converting
```

The configuration ringdown/ringdown.toml includes signoff/dowqcal.toml and adds the bench. CI does not run it.

## Method and criterion

The bench's post script, `python3 -m measure.ringdown measure`, takes each input's common mode as the mean of its two pin voltages and separates the kick's response from everything else. In an idle case the response is the common mode less its value at the kick. In a converting case the deck runs the same case a second time with the kick's pulses at zero height, and the response is the difference of the two runs, both resampled by a cubic spline onto a 0.25 ps grid. The tones' even harmonics and every other product of the two tones are the same in both runs and cancel. The kick leaves its charge on the DC blocks, and it returns through the bias block's 2 kΩ feeds with a time constant of several nanoseconds, which is no oscillation, so each peak-to-peak figure of the response is taken after a straight line fitted over its window is taken off.

| Figure (rf_ and lo_) | Meaning |
|---|---|
| early_pp_v | peak to peak of the response from 0.05 to 2.05 ns after the kick |
| late_pp_v | peak to peak of the response over the run's last 2 ns |
| late_to_early | their ratio |
| early_ghz, late_ghz | the strongest line of the response in each window |
| before_pp_v | peak to peak of the response from 0.5 ns to 10 ps before the kick, zero in a converting case because both runs are the same up to the kick, and in an idle case the common mode starting by itself from the operating point |
| tones_early_pp_v, tones_late_pp_v | converting only, the common mode of the run without the kick |
| tones_aperiodic_pp_v | converting only, the run without the kick over the last 2 ns less itself one common period of the tones earlier (1/6 GHz for 42 and 30 GHz), which leaves only what is not a product of the tones |
| differential_late_pp_v | converting only, the differential voltage at the pins in the run without the kick, for scale |
| rings_down | 1 when the input rings down by the criterion below |

**Criterion.** An input rings down when the late peak-to-peak of the kick's response is at most a tenth of the early one and, in a converting case, the run without the kick holds at most a tenth of that early peak-to-peak outside the tones' products.

An oscillation that locks to a product of the tones repeats with them and passes the second half of the test. The run without the kick then carries a common mode far above what the tones alone drive, so read its tones_late_pp_v beside the LO's differential swing at the pins.

The measurement fails with a message on a missing or garbled raw file, a missing node, a run that stops short of its end, a log without its case line or its code table line, a code table row of another corner, and code or en nodes that do not hold the table's code at both ends of a run. tests/test_ringdown.py checks it on synthetic signals of known answer.

## Results before the fix

These runs are of commit 49adb1a, the committed design, in a worktree to which benches/lib/calibrated_code.spice, benches/lib/fixed_code.spice and benches/port_impedance.sp of the working tree and this page's bench, measurement, configuration and make file were copied. They ran on 2026-12-21 by `make gds logic model` and then `make cm-ringdown`, and their figures were taken again from the same raw files by the measurement with the trend taken off (`python3 -m measure.ringdown measure` in each run folder, then `python3 -m measure.ringdown table`). Every figure comes from the extracted mixer_core, replica and if_buffer, with tail_dac, bias, sense, comparator and the kit buffers from their schematics. Only tt and slow_cold ran. slow_hot, fast_cold and the crossings did not. A case's run time is its wall time with 4 cases and other work on an 8-core machine.

Kick response, peak to peak of each input's common mode at the pins with each window's straight-line trend taken off, and the strongest line of the late window where a case does not ring down.

| Corner | L a pin | Mode | RF early | RF late | RF rings down | LO early | LO late | LO rings down | Run |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.5 nH | idle | 608 mV | 545 mV | no, 34.8 GHz | 734 mV | 621 mV | no, 34.8 GHz | 3.1 min |
| tt | 0.5 nH | converting | 231 mV | 255 mV | no, 34.1 GHz | 533 mV | 573 mV | no, 34.1 GHz | 7.2 min |
| tt | 1 nH | idle | 927 mV | 701 mV | no, 25.0 GHz | 1698 mV | 943 mV | no, 25.0 GHz | 3.0 min |
| tt | 1 nH | converting | 491 mV | 449 mV | no, 24.5 GHz | 1432 mV | 1158 mV | no, 24.5 GHz | 6.7 min |
| tt | 2.2 nH | idle | 1423 mV | 806 mV | no, 16.9 GHz | 3088 mV | 1382 mV | no, 16.9 GHz | 2.8 min |
| tt | 2.2 nH | converting | 426 mV | 156 mV | no, 16.6 GHz | 1427 mV | 475 mV | no, 33.2 GHz | 6.1 min |
| tt | 3.9 nH | idle | 1343 mV | 876 mV | no, 12.6 GHz | 3065 mV | 1692 mV | no, 12.6 GHz | 2.6 min |
| tt | 3.9 nH | converting | 265 mV | 11.1 mV | no, oscillates without the kick | 811 mV | 32.9 mV | no, oscillates without the kick | 5.3 min |
| slow_cold | 0.5 nH | idle | 583 mV | 531 mV | no, 34.1 GHz | 698 mV | 596 mV | no, 34.1 GHz | 2.6 min |
| slow_cold | 0.5 nH | converting | 82.9 mV | 54.1 mV | no, 33.3 GHz | 179 mV | 144 mV | no, 33.3 GHz | 6.6 min |
| slow_cold | 1 nH | idle | 1141 mV | 702 mV | no, 24.4 GHz | 2133 mV | 984 mV | no, 24.4 GHz | 2.5 min |
| slow_cold | 1 nH | converting | 213 mV | 96.8 mV | no, 24.0 GHz | 411 mV | 264 mV | no, 24.0 GHz | 6.3 min |
| slow_cold | 2.2 nH | idle | 1455 mV | 852 mV | no, 16.5 GHz | 3086 mV | 1545 mV | no, 16.5 GHz | 2.7 min |
| slow_cold | 2.2 nH | converting | 465 mV | 322 mV | no, 16.3 GHz | 1379 mV | 980 mV | no, 32.5 GHz | 6.7 min |
| slow_cold | 3.9 nH | idle | 1458 mV | 922 mV | no, 12.3 GHz | 3155 mV | 1862 mV | no, 12.3 GHz | 3.0 min |
| slow_cold | 3.9 nH | converting | 336 mV | 228 mV | no, 12.2 GHz | 1425 mV | 743 mV | no, 24.4 GHz | 6.5 min |

The method's figures, peak to peak before the kick, of the run without the kick over its last 2 ns, of that run outside the tones' products, and of its LO differential voltage at the pins.

| Corner | L a pin | Mode | RF before kick | LO before kick | RF tones late | LO tones late | RF outside the tones | LO outside the tones | LO differential late |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.5 nH | idle | 327 µV | 387 µV | no tones | no tones | no tones | no tones | no tones |
| tt | 0.5 nH | converting | 0 | 0 | 536 mV | 813 mV | 846 mV | 1174 mV | 1026 mV |
| tt | 1 nH | idle | 60.6 µV | 70 µV | no tones | no tones | no tones | no tones | no tones |
| tt | 1 nH | converting | 0 | 0 | 693 mV | 1338 mV | 407 mV | 1063 mV | 1045 mV |
| tt | 2.2 nH | idle | 1.37 µV | 2.27 µV | no tones | no tones | no tones | no tones | no tones |
| tt | 2.2 nH | converting | 0 | 0 | 809 mV | 1786 mV | 1061 mV | 2751 mV | 912 mV |
| tt | 3.9 nH | idle | 59.9 nV | 103 nV | no tones | no tones | no tones | no tones | no tones |
| tt | 3.9 nH | converting | 0 | 0 | 899 mV | 1986 mV | 484 mV | 1493 mV | 878 mV |
| slow_cold | 0.5 nH | idle | 34.2 µV | 35.3 µV | no tones | no tones | no tones | no tones | no tones |
| slow_cold | 0.5 nH | converting | 0 | 0 | 523 mV | 823 mV | 1015 mV | 1505 mV | 1020 mV |
| slow_cold | 1 nH | idle | 7.22 µV | 7.78 µV | no tones | no tones | no tones | no tones | no tones |
| slow_cold | 1 nH | converting | 0 | 0 | 707 mV | 1299 mV | 63.6 mV | 173 mV | 1021 mV |
| slow_cold | 2.2 nH | idle | 604 nV | 859 nV | no tones | no tones | no tones | no tones | no tones |
| slow_cold | 2.2 nH | converting | 0 | 0 | 873 mV | 1894 mV | 1306 mV | 3183 mV | 853 mV |
| slow_cold | 3.9 nH | idle | 6.49 nV | 9.03 nV | no tones | no tones | no tones | no tones | no tones |
| slow_cold | 3.9 nH | converting | 0 | 0 | 969 mV | 2238 mV | 281 mV | 918 mV | 848 mV |

No input rings down in any case. Idle, both inputs oscillate together at one frequency that falls as L grows, about 34 GHz at 0.5 nH, 25 GHz at 1 nH, 17 GHz at 2.2 nH and 12.5 GHz at 3.9 nH, with 0.6 to 1.9 V peak to peak of common mode on the LO pins at the end of the run. The common mode moves before the kick too, most at 0.5 nH, so each port starts by itself from its operating point. Converting, the tones start the oscillation before the kick, and the run without the kick carries 0.8 to 2.2 V peak to peak of LO common mode, as much as or more than the LO's own differential swing of 0.85 to 1.05 V at the pins. At tt and 3.9 nH the kick's response itself falls to 0.04 of its early value, yet the run without the kick holds 484 mV of RF and 1493 mV of LO common mode outside the tones' products, so the case fails on the second half of the criterion.

## Results after the fix

These runs are of commit b8cfc33, the design with the common-mode damping of the next section, by `make cm-ringdown RINGDOWN_JOBS=6` on 2026-12-21, with the same bench and measurement and the same sources of each figure as the runs before the fix. Only tt and slow_cold ran.

| Corner | L a pin | Mode | RF early | RF late | RF rings down | LO early | LO late | LO rings down | Run |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.5 nH | idle | 71.1 mV | 6.71 µV | yes | 56 mV | 7.17 µV | yes | 2.2 min |
| tt | 0.5 nH | converting | 70.6 mV | 16.9 µV | yes | 62.1 mV | 30.5 µV | yes | 6.6 min |
| tt | 1 nH | idle | 135 mV | 6.7 µV | yes | 84 mV | 7.15 µV | yes | 2.2 min |
| tt | 1 nH | converting | 134 mV | 13 µV | yes | 89.7 mV | 28.2 µV | yes | 6.3 min |
| tt | 2.2 nH | idle | 154 mV | 6.69 µV | yes | 95.6 mV | 7.14 µV | yes | 2.2 min |
| tt | 2.2 nH | converting | 153 mV | 9.64 µV | yes | 101 mV | 15.1 µV | yes | 6.7 min |
| tt | 3.9 nH | idle | 187 mV | 6.68 µV | yes | 73.5 mV | 7.14 µV | yes | 1.6 min |
| tt | 3.9 nH | converting | 183 mV | 8.94 µV | yes | 77.5 mV | 12 µV | yes | 6.1 min |
| slow_cold | 0.5 nH | idle | 71.6 mV | 5.94 µV | yes | 58.3 mV | 6.47 µV | yes | 1.7 min |
| slow_cold | 0.5 nH | converting | 71.1 mV | 22 µV | yes | 67.2 mV | 38.9 µV | yes | 6.6 min |
| slow_cold | 1 nH | idle | 137 mV | 5.93 µV | yes | 88.7 mV | 6.45 µV | yes | 1.6 min |
| slow_cold | 1 nH | converting | 134 mV | 8.84 µV | yes | 96.9 mV | 13.5 µV | yes | 6.2 min |
| slow_cold | 2.2 nH | idle | 162 mV | 5.91 µV | yes | 102 mV | 6.43 µV | yes | 2.0 min |
| slow_cold | 2.2 nH | converting | 159 mV | 12.4 µV | yes | 109 mV | 28.3 µV | yes | 5.7 min |
| slow_cold | 3.9 nH | idle | 192 mV | 5.91 µV | yes | 79.1 mV | 6.43 µV | yes | 2.0 min |
| slow_cold | 3.9 nH | converting | 189 mV | 10.2 µV | yes | 84.8 mV | 20.7 µV | yes | 5.4 min |

| Corner | L a pin | Mode | RF before kick | LO before kick | RF tones late | LO tones late | RF outside the tones | LO outside the tones | LO differential late |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.5 nH | idle | 0 | 0 | no tones | no tones | no tones | no tones | no tones |
| tt | 0.5 nH | converting | 0 | 0 | 26.2 mV | 19.4 mV | 1.2 µV | 5.26 µV | 600 mV |
| tt | 1 nH | idle | 0 | 0 | no tones | no tones | no tones | no tones | no tones |
| tt | 1 nH | converting | 0 | 0 | 22.7 mV | 21.8 mV | 9.24 µV | 28.1 µV | 603 mV |
| tt | 2.2 nH | idle | 0 | 0 | no tones | no tones | no tones | no tones | no tones |
| tt | 2.2 nH | converting | 0 | 0 | 20.3 mV | 21.5 mV | 3.87 µV | 13.7 µV | 597 mV |
| tt | 3.9 nH | idle | 0 | 0 | no tones | no tones | no tones | no tones | no tones |
| tt | 3.9 nH | converting | 0 | 0 | 19.5 mV | 21.2 mV | 1.89 µV | 6.17 µV | 593 mV |
| slow_cold | 0.5 nH | idle | 0 | 0 | no tones | no tones | no tones | no tones | no tones |
| slow_cold | 0.5 nH | converting | 0 | 0 | 26.6 mV | 24.3 mV | 15.7 µV | 42.4 µV | 611 mV |
| slow_cold | 1 nH | idle | 0 | 0 | no tones | no tones | no tones | no tones | no tones |
| slow_cold | 1 nH | converting | 0 | 0 | 23 mV | 25.9 mV | 9.71 µV | 33.6 µV | 614 mV |
| slow_cold | 2.2 nH | idle | 0 | 0 | no tones | no tones | no tones | no tones | no tones |
| slow_cold | 2.2 nH | converting | 0 | 0 | 20.6 mV | 25.1 mV | 7.04 µV | 23.7 µV | 606 mV |
| slow_cold | 3.9 nH | idle | 0 | 0 | no tones | no tones | no tones | no tones | no tones |
| slow_cold | 3.9 nH | converting | 0 | 0 | 19.7 mV | 24.6 mV | 5.69 µV | 21.9 µV | 602 mV |

Every input rings down in every case, idle and converting. The kick's response dies within a few hundred picoseconds, and what is left in the last 2 ns is 6 to 40 µV, under 1/2000 of the early swing, the rest of the kick's charge returning from the DC blocks through the bias feeds. Converting, the run without the kick holds 20 to 27 mV of common mode from the tones and under 50 µV outside their products, against 0.06 to 3.2 V before the fix. The LO's differential swing at the pins is 0.59 to 0.61 V peak to peak, against 0.85 to 1.05 V before the fix, because the LO shunts load the port.

## The damping and how it was sized

The two inputs form one active two-port in common mode. Each transconductor is a follower into the DAC's drain capacitance, so its base reads a negative resistance, and its collector current passes through the quad, which is common-base for the LO's common mode, so about the RF's base current flows out of the LO pins. The port bench (benches/port_impedance.sp) reads the common-mode impedance matrix of the RF and LO ports from two AC runs with both sources open, on the whole macro at the calibrated code, and prints the least eigenvalue of its Hermitian part from 1 to 300 GHz (common_mode_passivity, at least 0 ohm). On the design before the damping it read −248 Ω at 4.8 GHz at tt, and the RF port's own common-mode real part −38.7 Ω at the same frequency.

The damping has three parts.

| Part | Cell | Value |
|---|---|---|
| LO common-mode shunt | bias | 110 Ω from each LO pin to a centre node, 0.5 pF from the centre to vss |
| RF common-mode shunt | bias | 1 kΩ from each RF pin to a centre node, 0.5 pF from the centre to vss |
| tail damper | tail_dac | 4.5 Ω of rsil behind 4 pF from each tail to vss |

The degeneration bypass of mixer_core moved at the same time from eight 45 fF MIMs to the tails to four 39 fF MIMs between the p and n emitters of neighbouring transconductors. The bypass then acts on the differential RF only, and it pays back the gain that the shunts take.

Each line below is one change to the drawn design with a 42 fF bypass and 2 pF centres, run on a scratch copy at fast_cold, the corner with the least margin, with `signoff sim signoff/dowqcal.toml port_impedance --corner fast_cold` for the passivity figure and band_edge at slow_hot for the band edge's gain. None of these copies is committed.

| LO shunt a pin | RF shunt a pin | Tail damper | Passivity at fast_cold | Band edge at slow_hot |
|---|---|---|---|---|
| 100 Ω | 1.2 kΩ | 10 Ω | 0.28 Ω | 5.39 dB |
| 90 Ω | 1.2 kΩ | 10 Ω | 0.85 Ω | |
| 80 Ω | 1.2 kΩ | 10 Ω | 1.42 Ω | 5.18 dB |
| 100 Ω | 1 kΩ | 10 Ω | 0.80 Ω | |
| 100 Ω | 1.2 kΩ | 6.9 Ω | 0.53 Ω | |
| 100 Ω | 1.2 kΩ | 15 Ω | −0.01 Ω | |
| 90 Ω | 1 kΩ | 6.9 Ω | 1.57 Ω | 5.28 dB |

The LO shunts take the most where the HBTs are slow and cold. At slow devices with fast passives, a crossing that CI does not run, core_gain at the ideal trimmed tail read 4.84 dB with 90 Ω a pin against 5.80 dB before the damping, 5.23 dB with 110 Ω and 5.46 dB with 130 Ω (`signoff sim crossings/crossings.toml core_gain --corner slow_devices_fast_passives --samples 0`). With the centres at 0.5 pF and the 39 fF bypass drawn, 110 Ω a pin left 0.31 Ω at fast_cold and 120 Ω −0.23 Ω, and a tail damper of 4.5 Ω behind 4 pF instead of 6.9 Ω behind 2 pF took 110 Ω to 0.73 Ω. A 10 Ω resistor between each tail and its DAC half took 120 Ω to 1.28 Ω, but it takes 50 mV of the DAC's headroom, which has 86 mV to spare at slow_cold, so it is not drawn. The design has 110 Ω a pin, 1 kΩ and the 4.5 Ω damper.

The centres first had 2 pF each. They charge through the bias block's 2 kΩ feeds as vdd ramps, and the LO bases then lagged lo_bias enough to put 1.51 V across a quad device at the end of the converter benches' 100 ns ramp at tt and 1.53 V at fast_cold, over the 1.5 V of hbt_vce. With 0.5 pF that ramp reads 1.43 and 1.46 V, against 1.40 and 1.44 V before the damping, and the passivity figure at fast_cold falls only from 1.57 to 1.39 Ω. A series stopper of 10 to 40 Ω in each LO pin was also tried and added little once the shunts were in place, so none is drawn.

The differential bypass sets the gain spread against the band edge. At each corner's calibrated code with the tones of convert (42, 30 and 12 GHz), tt against slow_hot read 8.04 and 6.63 dB with 30 fF, 8.50 and 7.03 dB with 39 fF, and 8.62 and 7.13 dB with 42 fF, 1.41, 1.46 and 1.49 dB apart against the project's 1.5 dB, while the band edge at slow_hot read 5.20 dB with 39 fF and 5.28 dB with 42 fF. The drawn bypass is 39 fF.
