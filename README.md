# dowqcal

dowqcal is a Q-band down-converter macro for IHP SG13G2. A double-balanced Gilbert mixer converts 35 to 50 GHz RF against a 27 to 34 GHz LO at -6 dBm to an 8 to 16 GHz IF, and emitter followers drive the IF into 100 ohm differential. At power-up a successive-approximation loop sets a 5-bit tail-current DAC until a replica half-cell drops 400 mV across its rsil load. Because the core's load and degeneration are rsil units matched to the replica's, the trimmed gain is left with the drift of v_T and r_e and with what happens at the RF and IF frequencies, and a MIM bypass across the degeneration, whose zero tracks rsil as the IF pole does, narrows that spread. Both inputs are damped in common mode on chip, so that no passive termination of the RF and LO ports, a balun's grounded centre tap or a bond wire among them, can make the macro oscillate. The macro is meant for the warm stage of radio-astronomy receivers, one macro per polarization and sub-band across many antennas.

The circuit is hand-written SPICE on the kit's devices, the search logic is SystemVerilog run in ngspice through d_cosim and Verilator, a Verilog-A model carries the long sweeps, and the measurement code is Python. doc/datasheet.md is the datasheet for placing the macro.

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

| Cell | File | Contents |
|---|---|---|
| mixer_core | cells/mixer_core.spice, drawn by layout/core.py | 4 + 4 separate Nx 1 transconductors with one 50 ohm rsil unit each, the units of each neighbouring p and n pair bypassed by one 39 fF MIM between their emitters, on two tail ports bridged by a 1 pF MIM; an 8.3 ohm rppd stopper in each RF port; each quad device two Nx 1 instances; 100 ohm rsil loads, all from one 50 ohm rsil unit |
| if_buffer | cells/if_buffer.spice, drawn by layout/if_buffer.py | Nx 8 followers at 7 mA a side, Nx 8 level-shift diodes bypassed by 5 pF MIM, sg13_hv tails of 42 fingers a side interleaved in two rows |
| tail_dac | cells/tail_dac.spice | I_tail = 0.33 mA x (13 + code); every cell has a core part, split into two matched halves for tail_p and tail_n, and an eighth for the replica; en gates the core's code units; a 4.5 ohm damper behind 4 pF on each tail |
| replica | cells/replica.spice, drawn by layout/core.py | one transconductor unit, one switch held on, 400 ohm load, at I_tail/8 |
| sense | cells/sense.spice | rhigh dividers vdd/3 and rep_c/3 with a MIM across each unit, a rhigh ladder of 43.5 units on vref |
| comparator | cells/comparator.spice | four-stage static preamplifier with two degenerated input pairs, StrongARM latch, SR latch |
| bias | cells/bias.spice | resistor-fed diode stack for the LO and RF bias, 2 k base feeds, common-mode shunts of 110 ohm on each LO pin and 1 k on each RF pin to centres held by 0.5 pF, hv gate references |
| dowqcal | cells/dowqcal.spice | the macro, which instantiates the seven leaves |
| sar | rtl/sar.sv | the search, with its d_cosim wrapper in rtl/sar_cosim.sv; flow/ takes it through the stock OpenROAD flow |
| model | model/mixer.va | Verilog-A model of core and buffer, its parameters measured from block runs at each corner (doc/model.md) |

## Results

The figures come from the CI run of commit 7bffc0a on a clean clone with an empty HOME (`signoff run signoff/dowqcal.toml` and `signoff run signoff/core.toml`), which took 898 s on 8 cores and 107.4 minutes of CPU time. mixer_core, replica and if_buffer are simulated from their extracted layouts (capacitance only), and every other block from its schematic with estimated wire loads; the column Netlist says which. The model rows come from the Verilog-A model with its parameters measured at each corner on the same netlists (doc/model.md). The corners are those of signoff/dowqcal.limits.toml. Slow_cold and slow_hot run at 3.15 V with vdd_lv at 1.08 V, and fast_cold at 3.45 V with vdd_lv at 1.32 V. The rows down to logic_hold are the specification's, the rest the project's own. startup_vce and startup_vce_fast_ramp come from the CI run of commit 66a8911 on a clean clone, and `make startup` on commit b1f03fb gave the same figures and 1.47, 1.48 and 1.46 V through the fast ramp at tt, slow_hot and fast_cold.

| Row | Figure | Limit | tt | slow_cold | slow_hot | fast_cold | Netlist | Bench |
|---|---|---|---|---|---|---|---|---|
| conv_gain | Conversion gain after calibration, 42 GHz RF, 30 GHz LO, 12 GHz IF | at least 5 dB | 8.63 | 7.36 | 7.18 | 9.40 | extracted | convert |
| conv_gain_uncalibrated | The same with no calibration, code 11 held | printed | 8.63 | 7.13 | 7.38 | 9.26 | extracted | convert_fixed |
| gain_spread_db | Largest distance of a corner's calibrated gain from typical's | at most 2 dB | 1.46 | | | | extracted | convert (goal) |
| gain_spread_margin_db | The same, the project's aim | at most 1.5 dB | 1.46 | | | | extracted | convert (goal) |
| lo_if_isolation | LO-to-IF isolation at 30 GHz, worst of 20 fixed-seed mismatch samples | at least 30 dB | 31.0 | | | | extracted | isolation |
| hbt_vce | Highest V_CE of any HBT over the converter bench's whole run, each corner at its own vdd, from the bench's 100 ns ramp with 2 pF DC blocks | at most 1.5 V | 1.43 | 1.46 | 1.39 | 1.46 | extracted | convert |
| power | Total power while converting | at most 100 mW at tt | 84.5 | | | | extracted | convert |
| cal_cycles | Cycles from reset release to done | at most 40 | 38 | 38 | 38 | 38 | extracted | calibrate |
| cal_code_error | Code against the replica's closest in an exhaustive sweep | at most 1 LSB | 0 | 0 | 1 | 1 | extracted | calibrate |
| p1db_input | Input 1 dB compression, 50 GHz RF, 34 GHz LO | at least -20 dBm | -13.8 | -12.9 | -13.2 | -13.9 | model | model |
| model_gain_typical | The model's conversion gain, 42/30/12 GHz | printed | 9.16 | | | | model | model |
| model_agreement_db | Model against transistors at tt | at most 1 dB | 0.53 | | | | model, extracted | model, convert (goal) |
| gain_flatness | Gain flatness, 8 to 16 GHz IF | at most 3 dB (stretch) | 1.47 | 1.61 | 2.47 | 0.85 | model | model |
| gain_low_lo | Conversion gain at -12 dBm LO; the model does not show the several dB that the transistors lose there | at least 0 dB (stretch) | 8.72 | 7.84 | 6.83 | 9.67 | model | model |
| logic_bench | Failed checks of the logic's self-checking bench, 498 cases | 0 | 0 | | | | RTL | logic |
| logic_reset | Outputs unknown at any edge after reset, Icarus | 0 | 0 | | | | RTL | logic_reset |
| logic_route | Routing and DRC violations of the stock flow | 0 | 0 | | | | routed logic | logic_flow |
| logic_setup, logic_hold | Worst slack at the slow and fast Liberty, 5 % derate | at least 0 ns | 4.28, 0.118 | | | | routed logic | logic_flow |
| band_edge_gain | Conversion gain at 50 GHz RF, 34 GHz LO, 16 GHz IF, the corner's calibrated code held | at least 5 dB | 7.53 | 6.11 | 5.35 | 8.76 | extracted | band_edge |
| startup_vce | Highest V_CE of any HBT from power-up at vdd 3.45 V, a 1 us ramp and 10 pF DC blocks, logic in reset | at most 1.5 V | 1.28 | 1.35 | 1.26 | 1.31 | extracted | startup |
| startup_vce_fast_ramp | The same through a 100 ns ramp with 2 pF DC blocks | printed | | 1.55 (not met) | | | extracted | startup |
| signal_path_gain | Core and buffer at an ideal trimmed tail | at least 5 dB | 8.64 | 7.37 | 7.07 | 9.56 | extracted | core_gain |
| core_output_pole | Core output node pole | at least 16 GHz | 26.8 | 26.6 | 18.7 | 38.4 | extracted | core_pole |
| rf_port_resistance, lo_port_resistance | Least real part of the RF and LO ports' differential impedance, 1 to 300 GHz, the whole macro at its calibrated code | at least 0 ohm | 19.6, 19.2 | 21.6, 20.0 | 21.2, 21.9 | 15.2, 16.5 | extracted | port_impedance |
| out_port_resistance | The same for the IF output without its load | at least 0 ohm | 1.61 | 1.56 | 1.42 | 1.88 | extracted | port_impedance |
| rf_port_common_resistance, lo_port_common_resistance | Least real part of the RF and LO ports' common-mode impedance, both sources open | at least 0 ohm | 5.29, 3.76 | 5.52, 4.10 | 5.35, 5.10 | 5.12, 2.77 | extracted | port_impedance |
| common_mode_passivity | Least eigenvalue of the Hermitian part of the RF and LO common-mode two-port, 1 to 300 GHz | at least 0 ohm | 2.87 | 2.79 | 4.31 | 0.73 | extracted | port_impedance |
| buffer_output_resistance | Buffer output impedance at 12 GHz | at most 20 ohm | 10.5 | 11.6 | 14.9 | 7.87 | extracted | buffer_rout |
| dac_headroom | Voltage across the DAC | at least 0.55 V | 0.789 | 0.636 | 0.728 | 0.850 | extracted | bias_levels |
| output_common_mode | Output common mode | 0.75 to 1.45 V | 1.16 | 0.934 | 1.10 | 1.25 | extracted | bias_levels |
| replica_core_match | Core drop against the replica's | at most 8 mV | 4.21 | 2.59 | 3.44 | 4.69 | extracted | replica_match |
| dac_compliance | DAC current, 0.55 V against 0.9 V | at most 1 % | 0.714 | 0.723 | 0.724 | 0.706 | schematic | dac_compliance |
| dac_half_balance | tail_p half against tail_n half | at most 0.5 % | 0 | 0 | 0 | 0 | schematic | dac_compliance |
| dac_settle | Replica settling after a 16 LSB step | at most 40 ns | 30.5 | 32.8 | 37.1 | 26.5 | schematic | dac_settle |
| comparator_trip_error | Comparator trip error, vdd_lv 1.08 / 1.32 V | at most 1.4 mV | 0.689 / 0.424 | 0.229 / 0.432 | 0.635 / 0.904 | 1.12 / 0.275 | schematic | comparator_trip |
| comparator_trip_hot_fast | The same at ff, 85 C, vdd_lv 1.08 V | at most 1.4 mV | | | | 5.84 (not met) | schematic | comparator_trip |
| comparator_kickback | Kickback at the next decision | at most 1.4 mV | 0.0207 | 0.0485 | 0.039 | 0.0125 | schematic | comparator_kickback |
| trim_trip_point | Trip point against its design value, 20 fixed-seed samples | -1 to 1 LSB | -0.66 to 0.87 | | | | schematic | trim_offset |
| divider_settle | Divider tap after a 0.4 V step | at most 10 ns | 5.16 | 5.54 | 5.53 | 5.77 | schematic | trim_offset |
| core_feedthrough | LO-to-IF feedthrough of mixer_core alone, no mismatch | at least 50 dB | 55.2 | 56.8 | 58.8 | 54.1 | extracted core | core_feedthrough |
| buffer_alone_output_resistance | Output impedance of if_buffer alone at 12 GHz | at most 20 ohm | 9.97 | 11.1 | 13.3 | 7.75 | extracted buffer | buffer_alone |
| wiring_if, wiring_rf_lo, wiring_qe, wiring_qe_coupling | Extracted capacitance of the IF nodes, the RF, base and LO nodes, the quad-emitter nodes and between those | 10, 8, 16, 2 fF | 14.9, 16.0, 17.8, 2.31 (not met) | | | | extracted core | wiring |
| wiring_rf_if_coupling | Extracted capacitance between any RF or base node and any IF node; RF and IF lines never cross | at most 0.2 fF | 0 | | | | extracted core | wiring |

Both inputs are now damped in common mode on chip: 110 ohm on each LO pin and 1 k on each RF pin to centres held by 0.5 pF, and 4.5 ohm behind 4 pF on each tail. Before the damping (CI run of commit 61663a0, and the same port bench on commit 49adb1a) the RF port's common-mode real part read -38.7 ohm at 4.8 GHz at tt and the two-port's least eigenvalue -248 ohm, and each input oscillated with its pins on 0.5 to 3.9 nH to ground; now every input rings down there, idle and converting, at tt and slow_cold (doc/common-mode-stability.md, `make cm-ringdown`, outside CI). The LO shunts take 3 to 4 dB of LO swing, and the degeneration bypass now runs between the two sides, four 39 fF MIMs, which acts on the differential RF only and pays that back (doc/gain-margin.md). The two-port has its least margin at fast_cold, 0.73 ohm; the five crossings hold 2.5 ohm or more (doc/crossings.md).

The gain's spread from tt is 1.46 dB after calibration and 1.50 dB with the code held at 11. Before the damping and the bypass between the sides (CI run of commit 61663a0) they were 1.42 and 1.51 dB, and slow_hot stood 1.87 dB above 5 dB where it now stands 2.18 dB above; the band edge at slow_hot rose from 5.17 to 5.35 dB. At the crossing of slow devices with fast passives, which CI does not run, the LO shunts cost most: the calibrated gain is 5.05 dB, 3.58 dB below tt's, against 5.83 dB before the damping, and the band edge 3.97 dB, under the project's 5 dB (crossings/findings.md).

The comparator's decision time is 0.61 ns at slow_cold (at most 2 ns), its offset sigma 1.99 mV over 30 samples at tt (at most 2 mV), its power at most 0.78 mW, and the logic reaches done in 38 cycles with the right code through d_cosim (logic_cosim). The replica alone drops 394.7 mV at 1 mA at tt, and all three drawn cells pass the kit's DRC deck, the check of the space beside wide lines in `make gds`, and LVS. The DAC spans 4.4 to 14.7 mA at tt.

The model reads 0.29 to 0.76 dB above the transistors at the four corners, where it read -0.03 to 0.30 dB before the damping: its LO tanh is saturated at either LO swing, while the transistors' quad switches more slowly on the 3 to 4 dB less LO that the shunts leave (doc/model.md). Its compression point has no transistor run beside it. The logic's flow routes the search logic (67 cells after synthesis) with no violation, and its worst paths are the reset's 5 ns bound at the slow Liberty and a hold path at the fast one (doc/flow.md).

The trim centres the core's drop, not the replica's: the replica carries the sense divider's current as well, so the ladder trips half an LSB above 400 mV of core drop, and calibrate reports 1 LSB at the corners where the replica's own closest code is the one below (doc/gain-margin.md). LO-to-IF isolation clears its row by the split tail and the two-instance quad devices (doc/failures/isolation-offset.md). Its worst sample reads 31.0 dB, where it read 33.7 dB before the damping and the bypass between the sides, and the core alone without mismatch reads 54.1 dB of feedthrough at fast_cold against 56.8 dB; no run has split the 2.7 dB between the bypass's drawing and the LO shunts. The drawn core's wiring misses its own capacitance budgets, which stand in signoff/pending with their attempts (doc/attempts/core-wiring.md); the gain and isolation rows hold on it. The comparator misses its trip error at the crossing of fast devices, 85 C and the lowest vdd_lv (doc/crossings.md), which stands in signoff/pending.

This run took 107.4 CPU-minutes, under the project's 150. The startup bench adds about 9 CPU-minutes over its five runs; the CI run of 66a8911, which holds it, took 853 s and 102.8 CPU-minutes. The port bench, whose runs are AC, adds well under a minute a corner, and its planted fault reruns it at every corner.

## Running it

You need the sign-off command `signoff`, ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, OpenVAF, KLayout with its Python module (`$PYTHON_EXE`), Magic and netgen (signoff calls them for DRC, LVS and extraction), Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, make, g++, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with numpy, scipy, pytest and matplotlib, which the tests of the datasheet's figures import. `signoff` is the project's sign-off: it runs the benches at every corner, holds each figure to its row and prints a verdict as its last line. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything still failing stands in signoff/pending.

Run the whole circuit at typical, with the logic in the loop, and print its gain:

```
make convert
```

The command first draws the core, the replica and the IF buffer (`make gds`) and builds the logic for ngspice (`make logic`), because every bench that holds mixer_core, replica or if_buffer simulates their extracted netlists. `make gds` writes build/gds/mixer_core.gds, build/gds/replica.gds and build/gds/if_buffer.gds in seconds and prints each emitter path's wiring resistance, the buffer's ports, the worst DC current density on each layer and every place that breaks the kit's space beside a wide line (M1.e, M1.f, Mn.e, Mn.f), and fails on any such place. It checks those rules itself because the kit's deck, which `signoff` runs, misses a pair of lines that are both wide. One convert run takes about 9 minutes on one core of the machine that ran the CI of 61663a0. Run the tests:

```
make test
```

Each bench of signoff/dowqcal.toml runs alone with `make BENCH`, at the corner that `CORNER` names (tt, slow_cold, slow_hot, fast_cold), for example `make calibrate CORNER=slow_hot`. A bench that holds a drawn cell draws it first, and one that holds the logic builds it first. `SAMPLES=0` leaves out the mismatch samples of a row, so `make isolation SAMPLES=0` runs the nominal circuit once. The drawn blocks' own benches run the same way (`make core_feedthrough`, `make replica_drop`, `make buffer_alone`, `make wiring`). To see the schematic figures beside the extracted ones, run signoff directly, for example `signoff sim signoff/dowqcal.toml convert --schematic --corner slow_hot`. The model bench runs with `make model-bench CORNER=...`, the logic's own benches with `make logic-bench`, `make logic-reset` and `make logic-flow`. `make signoff` runs every check of signoff/dowqcal.toml, and `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI (doc/crossings.md). `make cm-ringdown`, also outside CI, kicks both inputs with each pin to ground through 0.5 to 3.9 nH at tt and slow_cold, idle and converting, in about 20 minutes on 4 cores (doc/common-mode-stability.md). Runs land in build/signoff/.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd | supply | 3.15 to 3.45 V | core, replica, buffers, DAC, bias, dividers |
| vdd_lv | supply | 1.08 to 1.32 V | comparator and DAC switches |
| vss | ground | 0 V | ground and substrate |
| rf_p, rf_n | input | biased on chip | RF bases behind 8.3 ohm stoppers, 1 k to a common-mode centre on each pin; 100 ohm differential source through off-chip DC blocks of at most 10 pF a pin at a 1 us vdd ramp, larger only with a ramp of 100 ns per pF; any passive common-mode termination |
| lo_p, lo_n | input | biased on chip | LO bases, 110 ohm to a common-mode centre on each pin; -6 dBm available from 100 ohm differential through off-chip DC blocks of at most 10 pF a pin at a 1 us vdd ramp, larger only with a ramp of 100 ns per pF; any passive common-mode termination |
| out_p, out_n | output | common mode 0.75 to 1.45 V | IF into 100 ohm differential through off-chip DC blocks |
| vref | input | 1.2 V | reference for the trim, 4.3 uA |
| clk | input | vdd_lv | comparator clock, 100 MHz |
| code4 to code0 | input | vdd_lv | DAC code from the logic |
| en | input | vdd_lv | turns on the code units of the core's tail; driven by done |
| comp | output | vdd_lv | high when the replica drop is below target, so the trial bit is kept; valid before the next rising clk |

The logic has these ports:

| Port | Direction | Use |
|---|---|---|
| clk | input | 100 MHz, the comparator's clock |
| rst_n | input | asynchronous, active low; reset gives code 0 and done 0 |
| comp | input | high keeps the trial bit; connect it to the macro's comp directly or through non-inverting buffers |
| code[4:0] | output | to code4 to code0 |
| done | output | to en; rises 38 cycles after reset release |

After reset release the logic waits 2 cycles, then for each bit from the MSB sets it, waits 5 cycles and keeps or clears it on the decision that the comparator latched in the cycle before. Ramp vdd from 0 V over at least 1 us, with DC blocks of at most 10 pF on each RF and LO pin, and for a larger block over at least 100 ns for each pF. Each base charges its DC block through a 2 k feed while the collectors follow vdd, so a faster ramp or a larger block can take the quad above 1.5 V (1.55 V at slow devices, -20 C and 3.45 V through 100 ns with 2 pF blocks, 2.42 V through 1 us with 100 pF). The macro must see the supplies, vref and the DC blocks settled before reset is released. The converter benches ramp in 100 ns with 2 pF blocks and release reset 100 ns later, only to keep their runs short; that start-up is not one that the macro allows. Until en rises, the core carries only the DAC's fixed 13 units.

## Benches

| Bench | Runs | Prints |
|---|---|---|
| convert | supplies ramped from 0 V, calibration with RF and LO idle, then 42 GHz at -40 dBm against 30 GHz at -6 dBm | gain_db, power_mw, vce_max_v |
| convert_fixed | the same with no calibration, the code held at 11 (typical's) and en high | gain_db |
| band_edge | the same at 50 GHz RF, 34 GHz LO and 16 GHz IF, the code held at the one that calibration picks at the corner, from a table in the deck | code, gain_db |
| isolation | the code held at 11 and en high, then the LO alone from 150 ns; 20 fixed-seed mismatch samples | lo_if_db |
| calibrate | the search with the logic, then the replica at each of the 32 codes | cycles, code, best_code, code_error_lsb |
| startup | vdd, vdd_lv and vref ramped from 0 V in 1 us, logic in reset, RF and LO idle through 10 pF DC blocks, every corner at vdd 3.45 V; at slow_cold also a 100 ns ramp with 2 pF blocks | vce_max_v |
| core_gain | core, buffer and bias with ideal tails trimmed to 400 mV, RF and LO as in convert | gain_db and the input, core and buffer stage gains |
| core_pole | the same, output node impedance | pole_ghz, node_ff |
| buffer_rout | the same, output impedance at 12 GHz | rout_ohm, follower_ma |
| port_impedance | the whole macro on DC supplies at the code that calibration picks at the corner, held from the code table, clock stopped; each differential port from 1 to 300 GHz without its own source or load, and the RF and LO common modes as one two-port from two AC runs with both sources open | rf_rin_min_ohm, lo_rin_min_ohm, out_rout_min_ohm, rf_common_min_ohm, lo_common_min_ohm, common_passivity_min_ohm, the frequency of each common-mode least, code_nodes |
| bias_levels | the same, DC levels | bias levels, out_cm_v, tail_v, V_CE of each stage |
| replica_match | the macro at every code with en high | drop_difference_mv |
| dac_compliance, dac_settle | the DAC with its gate reference | compliance, range, steps, ratio, balance of the two core halves, settling |
| comparator_trip, comparator_kickback, comparator_decision, comparator_offset | the comparator, with the real dividers for kickback | trip error, kickback, decision time, offset |
| trim_offset | sense and comparator, rep_c through 400 ohm; 20 fixed-seed samples | trip point in LSB of load drop and its shares, divider settling |
| logic_cosim | the logic through d_cosim and kit buffers against a stand-in comparator | cycles, code_error |
| common_mode_kick (ringdown/ringdown.toml, outside CI) | the whole macro at its calibrated code, each input pin through its DC block and an inductance to ground with 100 ohm across, a common-mode kick, idle and converting | each input's early and late common-mode swing, rings_down |
| model | the trimmed code from the replica and DAC, then core, buffer and port runs at that code, then the Verilog-A model (doc/model.md) | the eleven parameters, gain_db, p1db_in_dbm, flatness_db, gain_lo12_db |
| logic | rtl/sar.sv in Verilator against a behavioural replica and comparator, 498 cases | failures |
| logic_reset | rtl/sar.sv in Icarus from reset | unknown_outputs |
| logic_flow | rtl/sar.sv through the stock OpenROAD flow, timed at the slow and fast Liberty with a 5 % derate (doc/flow.md) | violations, setup_slack_ns, hold_slack_ns |
| core_feedthrough (signoff/core.toml) | the extracted mixer_core alone, LO at 30 GHz, no mismatch | feedthrough_db |
| replica_drop (signoff/core.toml) | the extracted replica alone at 1 mA | drop_mv |
| buffer_alone (signoff/core.toml) | the extracted if_buffer alone, inputs at vdd less 400 mV through 100 ohm, output impedance at 12 GHz | rout_ohm, follower_ma |
| wiring (signoff/core.toml) | the extracted mixer_core's capacitors | capacitance of the IF, RF, base, LO and quad-emitter nodes, and between the RF and base nodes and the IF nodes |

Sources have 50 ohm a side and real edges, DC blocks are bench parts, and the IF load is 100 ohm differential. The spectrum is taken over the last 1 ns of a run, which holds whole periods of every tone, since all are whole GHz. The ramp and the search run with a 50 ps maximum step, and sources of breakpoints hold the step near 5 ps from the tones' start and near 0.5 ps over the last 3 ns. The isolation bench holds the code that calibration picks at typical instead of searching for it, so that each of its 20 samples simulates 157 ns instead of 710 ns; its LO starts at 150 ns, once the core's load drop has settled. The band_edge bench holds, at each corner, the code that `signoff sim signoff/dowqcal.toml calibrate --corner C` prints there. port_impedance holds the same codes. The codes stand in one table in benches/lib/calibrated_code.spice, which finds a corner's row by vdd, temperature and the parameter crossing that only the corners of crossings/crossings.toml set, so the crossings have rows of their own. A corner with no row stops the run, and the bench's post script fails where the row found is not that of the corner that signoff ran or the code nodes do not hold its code. Rerun calibrate at every corner and crossing and change the table whenever the signal path, the DAC or the trim changes.

## Documents

- doc/datasheet.md: the datasheet, with its figures.
- doc/model.md: the Verilog-A model, its parameters from block runs and its agreement with the transistors.
- doc/flow.md: the logic's flow script and its settings.
- doc/design_review.rst: the reviews of the plan, each finding with its fix and the run that covers it.
- doc/gain-margin.md: the gain stage by stage at tt and slow_hot, and the levers measured for the spread.
- doc/layout.md: the drawn core, replica and IF buffer, their floorplan, wiring resistance, current density and extracted capacitance, and the buffer's placement against the core.
- doc/trim-accuracy.md: the trim's trip point over mismatch.
- doc/crossings.md: each block's shortest bench at the crossings of the specification's ranges, written by `make crossings`.
- doc/common-mode-stability.md: the inputs' common-mode damping, how it was sized, and the ring-down of both inputs on inductive common-mode paths before and after it, from `make cm-ringdown`.
- doc/failures/: each design failure met so far, with its cause and fix; doc/attempts/: rows missed after three attempts.
- signoff/pending: every row not met yet, with its best figure and cause.

The macro has no feedback amplifier and no self-biased block: the bias is resistor-fed and the comparator's preamplifier is open loop, so there is no stability or start-up case to show.
