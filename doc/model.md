# Mixer model

model/mixer.va describes the converter in Verilog-A for sweeps that are too long for the transistors. It holds the Gilbert core as the product of two tanh functions, the load with one IF pole, and the emitter followers with their gain, output resistance and current limit. The RF and LO bases are reached through a gain and a pole each. OpenVAF compiles it, and it uses no event functions, because OpenVAF compiles them but ngspice then gives wrong results.

## Equations

The model evaluates these in order. V(rf) and V(lo) are the differential port voltages.

| Variable | Equation | Meaning |
|---|---|---|
| v_rf | rf_gain·V(rf) through a first-order low-pass at rf_pole | differential RF base voltage |
| v_lo | lo_gain·V(lo) through a first-order low-pass at lo_pole | differential LO base voltage |
| i_core | i_tail·tanh(v_rf / (i_tail·r_emitter + 2v_T))·tanh(v_lo / 2v_T) | differential core current |
| v_core | i_core·r_load through a first-order low-pass at f_pole | differential core voltage |
| emf_p, emf_n | ±buffer_gain·v_core / 2 | follower EMF of each side |
| i_out_p, i_out_n | buffer_current·tanh((emf − V(out)) / (buffer_rout·buffer_current)) | current each side delivers |

v_T is kT/q at the simulation temperature. Each low-pass is a current balance at one siemens on an internal node (rf_base, lo_base, core), so the node's voltage is the filtered value. Below the current limit each output side is its EMF behind buffer_rout, and the output has no DC common mode of its own.

## Ports

| Port | Direction | Use |
|---|---|---|
| rf_p, rf_n | input | RF, draws no current |
| lo_p, lo_n | input | LO, draws no current |
| out_p, out_n | output | IF, each side an EMF behind buffer_rout |

Every port is referred to ground. Because the inputs draw no current, you drive them with the source's open-circuit voltage (EMF), and rf_gain and lo_gain include the divider of the source impedance into the bases.

## Parameters

| Name | Unit | Default | Meaning |
|---|---|---|---|
| i_tail | A | 8e-3 | total DC tail current of the core |
| r_emitter | Ω | 12.5 | effective emitter degeneration of each transconductor side (zero allowed) |
| r_load | Ω | 100 | load resistance of each side |
| f_pole | Hz | 25e9 | IF pole at the core output with the buffer as its load |
| buffer_gain | | 0.85 | voltage gain of the followers |
| buffer_rout | Ω | 15 | output resistance of each follower side |
| buffer_current | A | 7e-3 | largest current each follower side delivers into its load |
| rf_gain | | 0.85 | differential RF base voltage over differential RF EMF at low frequency |
| rf_pole | Hz | 150e9 | pole of that ratio, so that its magnitude is rf_gain / sqrt(1 + (f/rf_pole)²) |
| lo_gain | | 0.8 | the same for the LO |
| lo_pole | Hz | 150e9 | the same for the LO |

The defaults are round numbers near the design, not measured values. The parameters for a corner are measured from block runs at that corner.

## Running the sweep

`make model` compiles the model into build/model/mixer.osdi. Write the parameters into a JSON object with exactly the eleven names above, in SI units, and run

```
python3 -m measure.model sweep --parameters parameters.json --out build/model/tt
```

The command compiles the model into the output folder, runs one ngspice transient that holds every point as its own model instance, and prints the four figures below. It takes about 7 s on one core. The temperature is `--temperature` in °C, else $SIGNOFF_TEMP where signoff sets it, else 27 °C, and it matters because v_T follows it. A missing, unknown or non-numeric parameter, a failed compile or simulation, or a figure that cannot be measured ends the command with an error and a non-zero exit status.

| Figure | RF | LO | Definition |
|---|---|---|---|
| gain_db | 42 GHz, −40 dBm | 30 GHz, −6 dBm | IF power into the load over available RF power |
| p1db_in_dbm | 50 GHz, −40 to +10 dBm in 0.5 dB steps | 34 GHz, −6 dBm | available RF power where the gain has fallen 1 dB below its value at −40 dBm, interpolated between steps |
| flatness_db | 38 to 46 GHz, −40 dBm | 30 GHz, −6 dBm | highest minus lowest gain over 8 to 16 GHz IF in 1 GHz steps |
| gain_lo12_db | 42 GHz, −40 dBm | 30 GHz, −12 dBm | as gain_db |

`python3 -m measure.model curves` with the same options writes three CSV files for the datasheet into the output folder: gain_over_if.csv (8 to 16 GHz IF), gain_over_lo_power.csv (LO from −18 to 0 dBm at 42 and 30 GHz) and output_over_input.csv (IF power for RF from −40 to −5 dBm at 50 and 34 GHz).

From Python, `measure.model.gain_db(parameters, rf_hz, lo_hz, rf_dbm, lo_dbm, osdi=PATH)`, `sweep(parameters, osdi=PATH)` and `curves(parameters, osdi=PATH)` do the same, and `run_points` runs any list of points in one ngspice process.

## Bench

Each point drives the RF and LO ports from 100 Ω differential sources, 50 Ω a side in antiphase, and loads the outputs with 100 Ω differential and no DC blocks. Powers are available powers of those sources. The transient runs at a fixed largest step of 0.1 ps, and the figures are taken over its last nanosecond, which holds whole periods of every tone because all tones are whole GHz. The window starts after 20 time constants of the slowest pole, and at least 0.2 ns after the start. The tone amplitudes come from measure/mixer.py, the same code that measures the transistor benches.

At 0.1 ps the small-signal gain agreed with the equations within 0.004 dB for every case tried, with the poles far above the tones and with all three poles near the band. At 0.25 ps it was off by up to 0.023 dB with an IF pole at 10 to 25 GHz. In three cases the 0.5 dB steps put p1db_in_dbm within 0.011 dB of a sweep in 0.1 dB steps.

## Tests

tests/test_model.py compiles the model and checks it against the equations. The small-signal gain is computed by hand from the transconductance, rf_gain, r_load, the IF product coefficient of the LO's tanh (found numerically) and the buffer's divider into the load, at −20, 27 and 85 °C and with near and far poles. Without degeneration, the sweep's compression point is held against the tanh's own 1 dB point, and its gain, flatness and low-LO gain against the equations. The curves are checked the same way, the buffer's current limit against the fundamental of a clipped square wave, and a missing or garbled parameter file must fail with a message that names the fault. The whole file runs in about 10 s.


## Parameters from block runs

The model bench (`model` in signoff/dowqcal.toml, `make model-bench CORNER=...`) measures the eleven parameters at the corner that signoff gives it, on the same netlists as every other bench: the extracted mixer_core and replica and the schematic blocks. measure/model_bench.py runs three decks and then the model's sweep.

| Step | Deck | Parameters |
|---|---|---|
| 1 | benches/model_trim.sp: bias, DAC, replica and sense at each of the 32 codes, core disabled | the trimmed code: the highest code whose replica drop lies below the ladder's trip point, read at the comparator's inputs |
| 2 | benches/model_core.sp: the macro's analog blocks at that code, en high | i_tail (both tail meters), r_load (core load drop over half of i_tail), buffer_current (the weaker follower tail), rf_gain and lo_gain's port part (base over EMF, AC at 35 to 50 and 27 to 34 GHz), f_pole (the output node's impedance, buffer and load attached), buffer_gain and buffer_rout (at 12 GHz with the load resistor opened, the follower's EMF and its output impedance) |
| 3 | benches/model_transconductance.sp: the core with its outputs held and the LO steered 0.3 V, run twice | r_emitter from the pair's DC slope with the two tails joined, as the bridge joins them at RF; the pair's roll-off from that slope to 35 to 50 GHz with the core as drawn |

r_emitter is 1/g − 2v_T/i_tail, with g the pair's DC transconductance. It holds the rsil units, the HBTs' own emitter resistance and the wiring, about 20 Ω a side at tt against the 12.5 Ω of the four 50 Ω units. The MIM across each unit carries no DC, so r_emitter keeps the units' full value while the degeneration at 42 GHz is smaller; the pair's RF transconductance against its DC slope, through the stoppers, the bases, the bypass, the bridge and the quad's emitter node, goes into rf_gain and rf_pole. That loss comes in ahead of the tanh as part of rf_gain and rf_pole, which are fitted to the product of the ports' division and the roll-off, so the tanh sees the base voltage that would give the pair's RF current at DC. Folding the loss into r_emitter instead would have given it about 22 Ω at tt and a tanh that compresses later than the pair does. Each of rf_gain, rf_pole, lo_gain and lo_pole is a least-squares fit of one pole to the magnitudes in 1/|a|², so a ratio that does not fall with frequency gives a pole at 10 THz.

The bench writes parameters.json into its run folder and prints each parameter as parameter_NAME beside the four figures. The three decks take about 10 s and the sweep about 10 s at one corner.

## Agreement with the transistors

The model's gain at 42 GHz RF, 30 GHz LO at −6 dBm and 12 GHz IF against the transistors' conv_gain, both from the CI run of 7bffc0a (`signoff run signoff/dowqcal.toml`). The transistors' figure is the whole macro with the extracted core and buffer, calibrated by the logic. The model bench's own trim run settles on code 13 at fast_cold, where the search of calibrate ends on 14, so the model's fast_cold parameters sit one code below the transistors'. The goal model_agreement_db holds the typical corner to 1 dB. The other corners are printed by the same run and judged by nothing.

| Corner | Code | Model gain (dB) | Transistor gain (dB) | Model − transistors (dB) |
|---|---|---|---|---|
| tt | 11 | 9.16 | 8.63 | 0.53 |
| slow_cold | 17 | 8.12 | 7.36 | 0.76 |
| slow_hot | 9 | 7.47 | 7.18 | 0.29 |
| fast_cold | 13 (14 for the transistors) | 9.98 | 9.40 | 0.58 |

Over the IF band at tt, with LO at 30 GHz and the RF tone moved, the transistors' figures come from convert_fixed (code 11 held, no calibration) by `make model-band` on commit 7bffc0a and from the CI run at 12 GHz, and the model's from measure.model with the parameters of the CI run of 7bffc0a at tt.

| IF (GHz) | Model gain (dB) | Transistor gain (dB) | Model − transistors (dB) |
|---|---|---|---|
| 8 | 9.83 | 9.16 | 0.67 |
| 12 | 9.16 | 8.63 | 0.53 |
| 16 | 8.36 | 7.87 | 0.49 |

At the band's far edge, 50 GHz RF against a 34 GHz LO at −6 dBm and 16 GHz IF, the transistors' figures come from band_edge (the corner's calibrated code held, no calibration) and the model's from the band map of measure/figures.py, both with the CI run of 7bffc0a.

| Corner | Code | Model gain (dB) | Transistor gain (dB) | Model − transistors (dB) |
|---|---|---|---|---|
| tt | 11 | 8.14 | 7.53 | 0.61 |
| slow_hot | 9 | 5.82 | 5.35 | 0.47 |

The model reads 0.29 to 0.76 dB above the transistors at the four corners and 0.47 to 0.67 dB across the band. Before the inputs' common-mode damping (CI run of 61663a0) it read −0.03 to 0.30 dB. The damping's LO shunts leave 3 to 4 dB less LO swing at the bases, which the model's lo_gain parameter carries, but its LO tanh is saturated at either swing, while the transistors' quad spends a longer part of each period with both devices of a pair conducting, and its emitter node's capacitance takes some of the RF current while it does. No run has split the difference further. The model's p1db_in_dbm comes from the tanh's compression with the measured degeneration. No transistor run has measured the compression point. A degenerated pair compresses later than a tanh with the same small-signal slope, so the model's −12.9 to −13.9 dBm is expected to lie below the transistors' figure, not above it. The bypass lowers the transistors' degeneration at 50 GHz below the DC value that the tanh takes, which moves their compression the other way; no run has measured by how much.

## What the model leaves out

- Noise of any kind.
- Harmonics and mixing products of the quad beyond those of the two tanh functions, and the charge of the HBTs.
- Input matching. The inputs draw no current, so a source sees an open port, and the return loss of the bases is not modelled.
- LO-to-IF and RF-to-IF feedthrough, because the model has no mismatch or offset.
- The output DC level, the output's own pole, the DC blocks of the transistor benches, and any dependence on the supply.
- Temperature beyond v_T. Every other parameter holds the value measured at the corner.
