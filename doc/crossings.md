# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI, by `make crossings` (crossings/run.py, which also wrote this file). Figures come from the schematic, or from the extracted layout of each cell that signoff/dowqcal.toml gives a layout.

| Crossing | Conditions |
|---|---|
| slow_cold_high | ss, res, cap and hbt wcs, -20 C, vdd 3.45 V, vdd_lv 1.32 V |
| fast_hot_low | ff, res, cap and hbt bcs, 85 C, vdd 3.15 V, vdd_lv 1.08 V |
| slow_devices_fast_passives | ss, hbt wcs, res and cap bcs, -20 C, vdd 3.15 V, vdd_lv 1.08 V |
| fast_devices_slow_passives | ff, hbt bcs, res and cap wcs, 85 C, vdd 3.45 V, vdd_lv 1.32 V |
| fast_hot_high | ff, res, cap and hbt bcs, 85 C, vdd 3.45 V, vdd_lv 1.32 V |
| slow_hot, DAC high | slow_hot with the DAC reference resistor a fifth shorter (crossings/dac_high.toml) |

| Crossing | Bench | Row | Limit | Value | Unit | Status | Command |
|---|---|---|---|---|---|---|---|
| slow_cold_high | core_gain | Gain of core and buffer at an ideal tail trimmed to 400 mV of load drop, 42 GHz RF, 30 GHz LO at -6 dBm, 12 GHz IF; the stage gains are printed beside it | at least 5 | 7.4888 | dB | met on the schematic | `signoff sim crossings/crossings.toml core_gain --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/core_gain` |
| slow_cold_high | core_pole | Pole of each core output node with the buffer and the trimmed tail, so that the IF pole costs little at 12 GHz | at least 16 | 26.816 | GHz | met on the schematic | `signoff sim crossings/crossings.toml core_pole --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/core_pole` |
| slow_cold_high | buffer_rout | Output impedance of each IF buffer side at 12 GHz, with the trimmed core behind it | at most 20 | 11.002 | ohm | met on the schematic | `signoff sim crossings/crossings.toml buffer_rout --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/buffer_rout` |
| slow_cold_high | port_impedance | Smallest real part of the RF port's differential impedance from 1 to 300 GHz, without the source; the bypassed degeneration makes the bases regenerative, and a positive real part keeps the port passive in the mode of its 100 ohm differential source | at least 0 | 21.56 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/port_impedance` |
| slow_cold_high | port_impedance | Smallest real part of the LO port's differential impedance from 1 to 300 GHz, without the source | at least 0 | 19.968 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/port_impedance` |
| slow_cold_high | port_impedance | Smallest real part of the IF output port's differential impedance from 1 to 300 GHz, without the load | at least 0 | 1.5929 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/port_impedance` |
| slow_cold_high | port_impedance | Smallest real part of the RF port's common-mode impedance from 1 to 300 GHz, both pins against ground, the whole macro at its calibrated code with both sources open; a positive real part keeps the port passive on any common-mode termination while the LO's common mode is open | at least 0 | 5.5195 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/port_impedance` |
| slow_cold_high | port_impedance | Smallest real part of the LO port's common-mode impedance from 1 to 300 GHz, both pins against ground, the whole macro at its calibrated code with both sources open | at least 0 | 4.0813 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/port_impedance` |
| slow_cold_high | port_impedance | Least eigenvalue from 1 to 300 GHz of the Hermitian part of the 2 x 2 common-mode impedance matrix of the RF and LO ports, both sources open; at least 0 exactly when Re Z11, Re Z22 and 4 Re Z11 Re Z22 less the squared magnitude of Z12 + Z21* are, so that no passive common-mode termination of the two inputs can make the macro oscillate | at least 0 | 2.7709 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/port_impedance` |
| slow_cold_high | port_impedance | Smallest real part of the IF output port's common-mode impedance from 1 to 300 GHz, both pins against ground, without the load | no limit | 0.5039 | ohm | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml port_impedance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/port_impedance` |
| slow_cold_high | bias_levels | Voltage across the tail DAC with the trimmed tail, at least the 0.55 V at which the DAC is shown to work | at least 0.55 | 0.80317 | V | met on the schematic | `signoff sim crossings/crossings.toml bias_levels --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/bias_levels` |
| slow_cold_high | bias_levels | Common mode of out_p and out_n with the trimmed tail, within the macro's port range | at least 0.75, at most 1.45 | 1.2188 | V | met on the schematic | `signoff sim crossings/crossings.toml bias_levels --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/bias_levels` |
| slow_cold_high | replica_match | Core load drop against the replica's at the code whose replica drop is closest to 400 mV, en high; half an LSB | at most 8 | 2.6837 | mV | met on the schematic | `signoff sim crossings/crossings.toml replica_match --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/replica_match` |
| slow_cold_high | dac_compliance | Core and replica current with 0.55 V against 0.9 V across the DAC, code 31, enabled | at most 1 | 0.71583 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/dac_compliance` |
| slow_cold_high | dac_compliance | Core current at code 0, at most the lowest tail that the trim needs (0.8 V over R_L at slow_hot) | at most 5.94 | 4.2202 | mA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/dac_compliance` |
| slow_cold_high | dac_compliance | Core current at code 31, at least the highest tail that the trim needs (0.8 V over R_L at fast_cold) | at least 10.9 | 14.118 | mA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/dac_compliance` |
| slow_cold_high | dac_compliance | Smallest step between adjacent codes, core and replica | at least 0.5 | 0.98412 | LSB | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/dac_compliance` |
| slow_cold_high | dac_compliance | Replica current against an eighth of the core current, worst code | at most 1 | 2.3974e-09 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/dac_compliance` |
| slow_cold_high | dac_compliance | Difference of the tail_p and tail_n halves over their sum, worst code, both tails at 0.7 V; each transconductor side takes its DC current from its own half | at most 0.5 | 2.0553e-14 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/dac_compliance` |
| slow_cold_high | dac_compliance | Current of the core's 31 code units with en low, the fixed units aside | at most 1 | 3.6897e-05 | uA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/dac_compliance` |
| slow_cold_high | dac_settle | Replica settling to a quarter LSB after a 16 LSB code step into the replica's 400 ohm | at most 40 | 29.478 | ns | met on the schematic | `signoff sim crossings/crossings.toml dac_settle --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/dac_settle` |
| slow_cold_high | comparator_trip | Comparator trip error, worst over sense common modes 0.98 to 1.09 V, at vdd_lv 1.08 and 1.32 V | at most 1.4 | 0.43164 | mV | met on the schematic | `signoff sim crossings/crossings.toml comparator_trip --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/comparator_trip` |
| slow_cold_high | comparator_trip | Comparator trip error, worst over sense common modes 0.98 to 1.09 V, ff devices at 85 C and vdd_lv 1.08 V | at most 1.4 | 0.63477 | mV | met on the schematic | `signoff sim crossings/crossings.toml comparator_trip --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/comparator_trip` |
| slow_cold_high | comparator_trip | Wrong comparator decisions for steps of -150 to +300 mV from the trip point | at most 0 | 0 | decisions | met on the schematic | `signoff sim crossings/crossings.toml comparator_trip --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/comparator_trip` |
| slow_cold_high | comparator_kickback | Error of the worst divider tap at the next decision against the stopped clock, real divider impedances | at most 1.4 | 0.019812 | mV | met on the schematic | `signoff sim crossings/crossings.toml comparator_kickback --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/comparator_kickback` |
| slow_cold_high | comparator_kickback | Peak kickback excursion of the worst divider tap | no limit | 0.23758 | mV | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml comparator_kickback --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/comparator_kickback` |
| slow_cold_high | comparator_kickback | Comparator power from vdd_lv, clocked at 100 MHz | at most 1 | 0.63117 | mW | met on the schematic | `signoff sim crossings/crossings.toml comparator_kickback --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/comparator_kickback` |
| slow_cold_high | comparator_decision | Rising clk to comp at vdd_lv/2, input 1.4 mV beyond the trip point | at most 2 | 0.3506 | ns | met on the schematic | `signoff sim crossings/crossings.toml comparator_decision --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/comparator_decision` |
| slow_cold_high | trim_offset | Settling of rep_c/3 at the comparator input to within a quarter LSB of load drop of its operating point after a 0.4 V step of rep_c through 400 ohm, clock stopped; the first decision comes 50 ns after a code change, and the replica itself takes up to 40 ns | at most 10 | 5.5199 | ns | met on the schematic | `signoff sim crossings/crossings.toml trim_offset --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/trim_offset` |
| fast_hot_low | core_gain | Gain of core and buffer at an ideal tail trimmed to 400 mV of load drop, 42 GHz RF, 30 GHz LO at -6 dBm, 12 GHz IF; the stage gains are printed beside it | at least 5 | 9.2195 | dB | met on the schematic | `signoff sim crossings/crossings.toml core_gain --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/core_gain` |
| fast_hot_low | core_pole | Pole of each core output node with the buffer and the trimmed tail, so that the IF pole costs little at 12 GHz | at least 16 | 26.987 | GHz | met on the schematic | `signoff sim crossings/crossings.toml core_pole --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/core_pole` |
| fast_hot_low | buffer_rout | Output impedance of each IF buffer side at 12 GHz, with the trimmed core behind it | at most 20 | 10.261 | ohm | met on the schematic | `signoff sim crossings/crossings.toml buffer_rout --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/buffer_rout` |
| fast_hot_low | port_impedance | Smallest real part of the RF port's differential impedance from 1 to 300 GHz, without the source; the bypassed degeneration makes the bases regenerative, and a positive real part keeps the port passive in the mode of its 100 ohm differential source | at least 0 | 17.357 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/port_impedance` |
| fast_hot_low | port_impedance | Smallest real part of the LO port's differential impedance from 1 to 300 GHz, without the source | at least 0 | 18.002 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/port_impedance` |
| fast_hot_low | port_impedance | Smallest real part of the IF output port's differential impedance from 1 to 300 GHz, without the load | at least 0 | 1.6079 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/port_impedance` |
| fast_hot_low | port_impedance | Smallest real part of the RF port's common-mode impedance from 1 to 300 GHz, both pins against ground, the whole macro at its calibrated code with both sources open; a positive real part keeps the port passive on any common-mode termination while the LO's common mode is open | at least 0 | 4.9734 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/port_impedance` |
| fast_hot_low | port_impedance | Smallest real part of the LO port's common-mode impedance from 1 to 300 GHz, both pins against ground, the whole macro at its calibrated code with both sources open | at least 0 | 3.5064 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/port_impedance` |
| fast_hot_low | port_impedance | Least eigenvalue from 1 to 300 GHz of the Hermitian part of the 2 x 2 common-mode impedance matrix of the RF and LO ports, both sources open; at least 0 exactly when Re Z11, Re Z22 and 4 Re Z11 Re Z22 less the squared magnitude of Z12 + Z21* are, so that no passive common-mode termination of the two inputs can make the macro oscillate | at least 0 | 2.5635 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/port_impedance` |
| fast_hot_low | port_impedance | Smallest real part of the IF output port's common-mode impedance from 1 to 300 GHz, both pins against ground, without the load | no limit | 0.50066 | ohm | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/port_impedance` |
| fast_hot_low | bias_levels | Voltage across the tail DAC with the trimmed tail, at least the 0.55 V at which the DAC is shown to work | at least 0.55 | 0.78548 | V | met on the schematic | `signoff sim crossings/crossings.toml bias_levels --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/bias_levels` |
| fast_hot_low | bias_levels | Common mode of out_p and out_n with the trimmed tail, within the macro's port range | at least 0.75, at most 1.45 | 1.1316 | V | met on the schematic | `signoff sim crossings/crossings.toml bias_levels --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/bias_levels` |
| fast_hot_low | replica_match | Core load drop against the replica's at the code whose replica drop is closest to 400 mV, en high; half an LSB | at most 8 | 7.2447 | mV | met on the schematic | `signoff sim crossings/crossings.toml replica_match --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/replica_match` |
| fast_hot_low | dac_compliance | Core and replica current with 0.55 V against 0.9 V across the DAC, code 31, enabled | at most 1 | 0.75519 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/dac_compliance` |
| fast_hot_low | dac_compliance | Core current at code 0, at most the lowest tail that the trim needs (0.8 V over R_L at slow_hot) | at most 5.94 | 4.6344 | mA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/dac_compliance` |
| fast_hot_low | dac_compliance | Core current at code 31, at least the highest tail that the trim needs (0.8 V over R_L at fast_cold) | at least 10.9 | 15.428 | mA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/dac_compliance` |
| fast_hot_low | dac_compliance | Smallest step between adjacent codes, core and replica | at least 0.5 | 0.9783 | LSB | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/dac_compliance` |
| fast_hot_low | dac_compliance | Replica current against an eighth of the core current, worst code | at most 1 | 8.6489e-07 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/dac_compliance` |
| fast_hot_low | dac_compliance | Difference of the tail_p and tail_n halves over their sum, worst code, both tails at 0.7 V; each transconductor side takes its DC current from its own half | at most 0.5 | 3.0107e-14 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/dac_compliance` |
| fast_hot_low | dac_compliance | Current of the core's 31 code units with en low, the fixed units aside | at most 1 | 0.002521 | uA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/dac_compliance` |
| fast_hot_low | dac_settle | Replica settling to a quarter LSB after a 16 LSB code step into the replica's 400 ohm | at most 40 | 32.138 | ns | met on the schematic | `signoff sim crossings/crossings.toml dac_settle --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/dac_settle` |
| fast_hot_low | comparator_trip | Comparator trip error, worst over sense common modes 0.98 to 1.09 V, at vdd_lv 1.08 and 1.32 V | at most 1.4 | 5.8379 | mV | missed on the schematic | `signoff sim crossings/crossings.toml comparator_trip --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/comparator_trip` |
| fast_hot_low | comparator_trip | Comparator trip error, worst over sense common modes 0.98 to 1.09 V, ff devices at 85 C and vdd_lv 1.08 V | at most 1.4 | 5.8379 | mV | missed on the schematic | `signoff sim crossings/crossings.toml comparator_trip --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/comparator_trip` |
| fast_hot_low | comparator_trip | Wrong comparator decisions for steps of -150 to +300 mV from the trip point | at most 0 | 0 | decisions | met on the schematic | `signoff sim crossings/crossings.toml comparator_trip --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/comparator_trip` |
| fast_hot_low | comparator_kickback | Error of the worst divider tap at the next decision against the stopped clock, real divider impedances | at most 1.4 | 0.03338 | mV | met on the schematic | `signoff sim crossings/crossings.toml comparator_kickback --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/comparator_kickback` |
| fast_hot_low | comparator_kickback | Peak kickback excursion of the worst divider tap | no limit | 0.32991 | mV | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml comparator_kickback --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/comparator_kickback` |
| fast_hot_low | comparator_kickback | Comparator power from vdd_lv, clocked at 100 MHz | at most 1 | 0.44245 | mW | met on the schematic | `signoff sim crossings/crossings.toml comparator_kickback --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/comparator_kickback` |
| fast_hot_low | comparator_decision | Rising clk to comp at vdd_lv/2, input 1.4 mV beyond the trip point | at most 2 | 0.4303 | ns | met on the schematic | `signoff sim crossings/crossings.toml comparator_decision --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/comparator_decision` |
| fast_hot_low | trim_offset | Settling of rep_c/3 at the comparator input to within a quarter LSB of load drop of its operating point after a 0.4 V step of rep_c through 400 ohm, clock stopped; the first decision comes 50 ns after a code change, and the replica itself takes up to 40 ns | at most 10 | 6.3408 | ns | met on the schematic | `signoff sim crossings/crossings.toml trim_offset --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/trim_offset` |
| slow_devices_fast_passives | core_gain | Gain of core and buffer at an ideal tail trimmed to 400 mV of load drop, 42 GHz RF, 30 GHz LO at -6 dBm, 12 GHz IF; the stage gains are printed beside it | at least 5 | 5.2346 | dB | met on the schematic | `signoff sim crossings/crossings.toml core_gain --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/core_gain` |
| slow_devices_fast_passives | core_pole | Pole of each core output node with the buffer and the trimmed tail, so that the IF pole costs little at 12 GHz | at least 16 | 33.044 | GHz | met on the schematic | `signoff sim crossings/crossings.toml core_pole --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/core_pole` |
| slow_devices_fast_passives | buffer_rout | Output impedance of each IF buffer side at 12 GHz, with the trimmed core behind it | at most 20 | 10.66 | ohm | met on the schematic | `signoff sim crossings/crossings.toml buffer_rout --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/buffer_rout` |
| slow_devices_fast_passives | port_impedance | Smallest real part of the RF port's differential impedance from 1 to 300 GHz, without the source; the bypassed degeneration makes the bases regenerative, and a positive real part keeps the port passive in the mode of its 100 ohm differential source | at least 0 | 20.479 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/port_impedance` |
| slow_devices_fast_passives | port_impedance | Smallest real part of the LO port's differential impedance from 1 to 300 GHz, without the source | at least 0 | 20.077 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/port_impedance` |
| slow_devices_fast_passives | port_impedance | Smallest real part of the IF output port's differential impedance from 1 to 300 GHz, without the load | at least 0 | 1.6069 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/port_impedance` |
| slow_devices_fast_passives | port_impedance | Smallest real part of the RF port's common-mode impedance from 1 to 300 GHz, both pins against ground, the whole macro at its calibrated code with both sources open; a positive real part keeps the port passive on any common-mode termination while the LO's common mode is open | at least 0 | 5.4727 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/port_impedance` |
| slow_devices_fast_passives | port_impedance | Smallest real part of the LO port's common-mode impedance from 1 to 300 GHz, both pins against ground, the whole macro at its calibrated code with both sources open | at least 0 | 4.2279 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/port_impedance` |
| slow_devices_fast_passives | port_impedance | Least eigenvalue from 1 to 300 GHz of the Hermitian part of the 2 x 2 common-mode impedance matrix of the RF and LO ports, both sources open; at least 0 exactly when Re Z11, Re Z22 and 4 Re Z11 Re Z22 less the squared magnitude of Z12 + Z21* are, so that no passive common-mode termination of the two inputs can make the macro oscillate | at least 0 | 2.9705 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/port_impedance` |
| slow_devices_fast_passives | port_impedance | Smallest real part of the IF output port's common-mode impedance from 1 to 300 GHz, both pins against ground, without the load | no limit | 0.50775 | ohm | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml port_impedance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/port_impedance` |
| slow_devices_fast_passives | bias_levels | Voltage across the tail DAC with the trimmed tail, at least the 0.55 V at which the DAC is shown to work | at least 0.55 | 0.61183 | V | met on the schematic | `signoff sim crossings/crossings.toml bias_levels --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/bias_levels` |
| slow_devices_fast_passives | bias_levels | Common mode of out_p and out_n with the trimmed tail, within the macro's port range | at least 0.75, at most 1.45 | 0.91684 | V | met on the schematic | `signoff sim crossings/crossings.toml bias_levels --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/bias_levels` |
| slow_devices_fast_passives | replica_match | Core load drop against the replica's at the code whose replica drop is closest to 400 mV, en high; half an LSB | at most 8 | 3.7528 | mV | met on the schematic | `signoff sim crossings/crossings.toml replica_match --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/replica_match` |
| slow_devices_fast_passives | dac_compliance | Core and replica current with 0.55 V against 0.9 V across the DAC, code 31, enabled | at most 1 | 0.70615 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/dac_compliance` |
| slow_devices_fast_passives | dac_compliance | Core current at code 0, at most the lowest tail that the trim needs (0.8 V over R_L at slow_hot) | at most 5.94 | 4.4376 | mA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/dac_compliance` |
| slow_devices_fast_passives | dac_compliance | Core current at code 31, at least the highest tail that the trim needs (0.8 V over R_L at fast_cold) | at least 10.9 | 14.768 | mA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/dac_compliance` |
| slow_devices_fast_passives | dac_compliance | Smallest step between adjacent codes, core and replica | at least 0.5 | 0.97707 | LSB | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/dac_compliance` |
| slow_devices_fast_passives | dac_compliance | Replica current against an eighth of the core current, worst code | at most 1 | 2.716e-09 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/dac_compliance` |
| slow_devices_fast_passives | dac_compliance | Difference of the tail_p and tail_n halves over their sum, worst code, both tails at 0.7 V; each transconductor side takes its DC current from its own half | at most 0.5 | 2.8556e-14 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/dac_compliance` |
| slow_devices_fast_passives | dac_compliance | Current of the core's 31 code units with en low, the fixed units aside | at most 1 | 3.846e-05 | uA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/dac_compliance` |
| slow_devices_fast_passives | dac_settle | Replica settling to a quarter LSB after a 16 LSB code step into the replica's 400 ohm | at most 40 | 29.881 | ns | met on the schematic | `signoff sim crossings/crossings.toml dac_settle --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/dac_settle` |
| slow_devices_fast_passives | comparator_trip | Comparator trip error, worst over sense common modes 0.98 to 1.09 V, at vdd_lv 1.08 and 1.32 V | at most 1.4 | 0.47461 | mV | met on the schematic | `signoff sim crossings/crossings.toml comparator_trip --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/comparator_trip` |
| slow_devices_fast_passives | comparator_trip | Comparator trip error, worst over sense common modes 0.98 to 1.09 V, ff devices at 85 C and vdd_lv 1.08 V | at most 1.4 | 0.22852 | mV | met on the schematic | `signoff sim crossings/crossings.toml comparator_trip --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/comparator_trip` |
| slow_devices_fast_passives | comparator_trip | Wrong comparator decisions for steps of -150 to +300 mV from the trip point | at most 0 | 0 | decisions | met on the schematic | `signoff sim crossings/crossings.toml comparator_trip --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/comparator_trip` |
| slow_devices_fast_passives | comparator_kickback | Error of the worst divider tap at the next decision against the stopped clock, real divider impedances | at most 1.4 | 0.03385 | mV | met on the schematic | `signoff sim crossings/crossings.toml comparator_kickback --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/comparator_kickback` |
| slow_devices_fast_passives | comparator_kickback | Peak kickback excursion of the worst divider tap | no limit | 0.36354 | mV | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml comparator_kickback --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/comparator_kickback` |
| slow_devices_fast_passives | comparator_kickback | Comparator power from vdd_lv, clocked at 100 MHz | at most 1 | 0.45348 | mW | met on the schematic | `signoff sim crossings/crossings.toml comparator_kickback --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/comparator_kickback` |
| slow_devices_fast_passives | comparator_decision | Rising clk to comp at vdd_lv/2, input 1.4 mV beyond the trip point | at most 2 | 0.6252 | ns | met on the schematic | `signoff sim crossings/crossings.toml comparator_decision --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/comparator_decision` |
| slow_devices_fast_passives | trim_offset | Settling of rep_c/3 at the comparator input to within a quarter LSB of load drop of its operating point after a 0.4 V step of rep_c through 400 ohm, clock stopped; the first decision comes 50 ns after a code change, and the replica itself takes up to 40 ns | at most 10 | 5.8617 | ns | met on the schematic | `signoff sim crossings/crossings.toml trim_offset --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/trim_offset` |
| fast_devices_slow_passives | core_gain | Gain of core and buffer at an ideal tail trimmed to 400 mV of load drop, 42 GHz RF, 30 GHz LO at -6 dBm, 12 GHz IF; the stage gains are printed beside it | at least 5 | 10.476 | dB | met on the schematic | `signoff sim crossings/crossings.toml core_gain --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/core_gain` |
| fast_devices_slow_passives | core_pole | Pole of each core output node with the buffer and the trimmed tail, so that the IF pole costs little at 12 GHz | at least 16 | 21.68 | GHz | met on the schematic | `signoff sim crossings/crossings.toml core_pole --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/core_pole` |
| fast_devices_slow_passives | buffer_rout | Output impedance of each IF buffer side at 12 GHz, with the trimmed core behind it | at most 20 | 10.777 | ohm | met on the schematic | `signoff sim crossings/crossings.toml buffer_rout --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/buffer_rout` |
| fast_devices_slow_passives | port_impedance | Smallest real part of the RF port's differential impedance from 1 to 300 GHz, without the source; the bypassed degeneration makes the bases regenerative, and a positive real part keeps the port passive in the mode of its 100 ohm differential source | at least 0 | 18.353 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/port_impedance` |
| fast_devices_slow_passives | port_impedance | Smallest real part of the LO port's differential impedance from 1 to 300 GHz, without the source | at least 0 | 17.567 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/port_impedance` |
| fast_devices_slow_passives | port_impedance | Smallest real part of the IF output port's differential impedance from 1 to 300 GHz, without the load | at least 0 | 1.5923 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/port_impedance` |
| fast_devices_slow_passives | port_impedance | Smallest real part of the RF port's common-mode impedance from 1 to 300 GHz, both pins against ground, the whole macro at its calibrated code with both sources open; a positive real part keeps the port passive on any common-mode termination while the LO's common mode is open | at least 0 | 4.969 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/port_impedance` |
| fast_devices_slow_passives | port_impedance | Smallest real part of the LO port's common-mode impedance from 1 to 300 GHz, both pins against ground, the whole macro at its calibrated code with both sources open | at least 0 | 3.3461 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/port_impedance` |
| fast_devices_slow_passives | port_impedance | Least eigenvalue from 1 to 300 GHz of the Hermitian part of the 2 x 2 common-mode impedance matrix of the RF and LO ports, both sources open; at least 0 exactly when Re Z11, Re Z22 and 4 Re Z11 Re Z22 less the squared magnitude of Z12 + Z21* are, so that no passive common-mode termination of the two inputs can make the macro oscillate | at least 0 | 2.6219 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/port_impedance` |
| fast_devices_slow_passives | port_impedance | Smallest real part of the IF output port's common-mode impedance from 1 to 300 GHz, both pins against ground, without the load | no limit | 0.49657 | ohm | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml port_impedance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/port_impedance` |
| fast_devices_slow_passives | bias_levels | Voltage across the tail DAC with the trimmed tail, at least the 0.55 V at which the DAC is shown to work | at least 0.55 | 0.96986 | V | met on the schematic | `signoff sim crossings/crossings.toml bias_levels --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/bias_levels` |
| fast_devices_slow_passives | bias_levels | Common mode of out_p and out_n with the trimmed tail, within the macro's port range | at least 0.75, at most 1.45 | 1.4342 | V | met on the schematic | `signoff sim crossings/crossings.toml bias_levels --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/bias_levels` |
| fast_devices_slow_passives | replica_match | Core load drop against the replica's at the code whose replica drop is closest to 400 mV, en high; half an LSB | at most 8 | 5.5394 | mV | met on the schematic | `signoff sim crossings/crossings.toml replica_match --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/replica_match` |
| fast_devices_slow_passives | dac_compliance | Core and replica current with 0.55 V against 0.9 V across the DAC, code 31, enabled | at most 1 | 0.74365 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/dac_compliance` |
| fast_devices_slow_passives | dac_compliance | Core current at code 0, at most the lowest tail that the trim needs (0.8 V over R_L at slow_hot) | at most 5.94 | 4.3693 | mA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/dac_compliance` |
| fast_devices_slow_passives | dac_compliance | Core current at code 31, at least the highest tail that the trim needs (0.8 V over R_L at fast_cold) | at least 10.9 | 14.594 | mA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/dac_compliance` |
| fast_devices_slow_passives | dac_compliance | Smallest step between adjacent codes, core and replica | at least 0.5 | 0.98289 | LSB | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/dac_compliance` |
| fast_devices_slow_passives | dac_compliance | Replica current against an eighth of the core current, worst code | at most 1 | 9.0438e-07 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/dac_compliance` |
| fast_devices_slow_passives | dac_compliance | Difference of the tail_p and tail_n halves over their sum, worst code, both tails at 0.7 V; each transconductor side takes its DC current from its own half | at most 0.5 | 2.9747e-14 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/dac_compliance` |
| fast_devices_slow_passives | dac_compliance | Current of the core's 31 code units with en low, the fixed units aside | at most 1 | 0.0024062 | uA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/dac_compliance` |
| fast_devices_slow_passives | dac_settle | Replica settling to a quarter LSB after a 16 LSB code step into the replica's 400 ohm | at most 40 | 31.62 | ns | met on the schematic | `signoff sim crossings/crossings.toml dac_settle --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/dac_settle` |
| fast_devices_slow_passives | comparator_trip | Comparator trip error, worst over sense common modes 0.98 to 1.09 V, at vdd_lv 1.08 and 1.32 V | at most 1.4 | 7.9981 | mV | missed on the schematic | `signoff sim crossings/crossings.toml comparator_trip --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/comparator_trip` |
| fast_devices_slow_passives | comparator_trip | Comparator trip error, worst over sense common modes 0.98 to 1.09 V, ff devices at 85 C and vdd_lv 1.08 V | at most 1.4 | 7.9981 | mV | missed on the schematic | `signoff sim crossings/crossings.toml comparator_trip --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/comparator_trip` |
| fast_devices_slow_passives | comparator_trip | Wrong comparator decisions for steps of -150 to +300 mV from the trip point | at most 0 | 0 | decisions | met on the schematic | `signoff sim crossings/crossings.toml comparator_trip --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/comparator_trip` |
| fast_devices_slow_passives | comparator_kickback | Error of the worst divider tap at the next decision against the stopped clock, real divider impedances | at most 1.4 | 0.014969 | mV | met on the schematic | `signoff sim crossings/crossings.toml comparator_kickback --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/comparator_kickback` |
| fast_devices_slow_passives | comparator_kickback | Peak kickback excursion of the worst divider tap | no limit | 0.26541 | mV | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml comparator_kickback --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/comparator_kickback` |
| fast_devices_slow_passives | comparator_kickback | Comparator power from vdd_lv, clocked at 100 MHz | at most 1 | 0.60567 | mW | met on the schematic | `signoff sim crossings/crossings.toml comparator_kickback --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/comparator_kickback` |
| fast_devices_slow_passives | comparator_decision | Rising clk to comp at vdd_lv/2, input 1.4 mV beyond the trip point | at most 2 | 0.2985 | ns | met on the schematic | `signoff sim crossings/crossings.toml comparator_decision --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/comparator_decision` |
| fast_devices_slow_passives | trim_offset | Settling of rep_c/3 at the comparator input to within a quarter LSB of load drop of its operating point after a 0.4 V step of rep_c through 400 ohm, clock stopped; the first decision comes 50 ns after a code change, and the replica itself takes up to 40 ns | at most 10 | 5.5215 | ns | met on the schematic | `signoff sim crossings/crossings.toml trim_offset --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/trim_offset` |
| fast_hot_high | core_gain | Gain of core and buffer at an ideal tail trimmed to 400 mV of load drop, 42 GHz RF, 30 GHz LO at -6 dBm, 12 GHz IF; the stage gains are printed beside it | at least 5 | 9.333 | dB | met on the schematic | `signoff sim crossings/crossings.toml core_gain --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/core_gain` |
| fast_hot_high | core_pole | Pole of each core output node with the buffer and the trimmed tail, so that the IF pole costs little at 12 GHz | at least 16 | 27.233 | GHz | met on the schematic | `signoff sim crossings/crossings.toml core_pole --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/core_pole` |
| fast_hot_high | buffer_rout | Output impedance of each IF buffer side at 12 GHz, with the trimmed core behind it | at most 20 | 9.7026 | ohm | met on the schematic | `signoff sim crossings/crossings.toml buffer_rout --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/buffer_rout` |
| fast_hot_high | port_impedance | Smallest real part of the RF port's differential impedance from 1 to 300 GHz, without the source; the bypassed degeneration makes the bases regenerative, and a positive real part keeps the port passive in the mode of its 100 ohm differential source | at least 0 | 17.493 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/port_impedance` |
| fast_hot_high | port_impedance | Smallest real part of the LO port's differential impedance from 1 to 300 GHz, without the source | at least 0 | 18.004 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/port_impedance` |
| fast_hot_high | port_impedance | Smallest real part of the IF output port's differential impedance from 1 to 300 GHz, without the load | at least 0 | 1.6548 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/port_impedance` |
| fast_hot_high | port_impedance | Smallest real part of the RF port's common-mode impedance from 1 to 300 GHz, both pins against ground, the whole macro at its calibrated code with both sources open; a positive real part keeps the port passive on any common-mode termination while the LO's common mode is open | at least 0 | 4.9665 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/port_impedance` |
| fast_hot_high | port_impedance | Smallest real part of the LO port's common-mode impedance from 1 to 300 GHz, both pins against ground, the whole macro at its calibrated code with both sources open | at least 0 | 3.4985 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/port_impedance` |
| fast_hot_high | port_impedance | Least eigenvalue from 1 to 300 GHz of the Hermitian part of the 2 x 2 common-mode impedance matrix of the RF and LO ports, both sources open; at least 0 exactly when Re Z11, Re Z22 and 4 Re Z11 Re Z22 less the squared magnitude of Z12 + Z21* are, so that no passive common-mode termination of the two inputs can make the macro oscillate | at least 0 | 2.5713 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/port_impedance` |
| fast_hot_high | port_impedance | Smallest real part of the IF output port's common-mode impedance from 1 to 300 GHz, both pins against ground, without the load | no limit | 0.51978 | ohm | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/port_impedance` |
| fast_hot_high | bias_levels | Voltage across the tail DAC with the trimmed tail, at least the 0.55 V at which the DAC is shown to work | at least 0.55 | 0.95305 | V | met on the schematic | `signoff sim crossings/crossings.toml bias_levels --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/bias_levels` |
| fast_hot_high | bias_levels | Common mode of out_p and out_n with the trimmed tail, within the macro's port range | at least 0.75, at most 1.45 | 1.4176 | V | met on the schematic | `signoff sim crossings/crossings.toml bias_levels --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/bias_levels` |
| fast_hot_high | replica_match | Core load drop against the replica's at the code whose replica drop is closest to 400 mV, en high; half an LSB | at most 8 | 7.8046 | mV | met on the schematic | `signoff sim crossings/crossings.toml replica_match --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/replica_match` |
| fast_hot_high | dac_compliance | Core and replica current with 0.55 V against 0.9 V across the DAC, code 31, enabled | at most 1 | 0.79712 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/dac_compliance` |
| fast_hot_high | dac_compliance | Core current at code 0, at most the lowest tail that the trim needs (0.8 V over R_L at slow_hot) | at most 5.94 | 5.2252 | mA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/dac_compliance` |
| fast_hot_high | dac_compliance | Core current at code 31, at least the highest tail that the trim needs (0.8 V over R_L at fast_cold) | at least 10.9 | 17.432 | mA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/dac_compliance` |
| fast_hot_high | dac_compliance | Smallest step between adjacent codes, core and replica | at least 0.5 | 0.98113 | LSB | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/dac_compliance` |
| fast_hot_high | dac_compliance | Replica current against an eighth of the core current, worst code | at most 1 | 8.3391e-07 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/dac_compliance` |
| fast_hot_high | dac_compliance | Difference of the tail_p and tail_n halves over their sum, worst code, both tails at 0.7 V; each transconductor side takes its DC current from its own half | at most 0.5 | 1.978e-14 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/dac_compliance` |
| fast_hot_high | dac_compliance | Current of the core's 31 code units with en low, the fixed units aside | at most 1 | 0.0027584 | uA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/dac_compliance` |
| fast_hot_high | dac_settle | Replica settling to a quarter LSB after a 16 LSB code step into the replica's 400 ohm | at most 40 | 29.225 | ns | met on the schematic | `signoff sim crossings/crossings.toml dac_settle --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/dac_settle` |
| fast_hot_high | comparator_trip | Comparator trip error, worst over sense common modes 0.98 to 1.09 V, at vdd_lv 1.08 and 1.32 V | at most 1.4 | 5.8379 | mV | missed on the schematic | `signoff sim crossings/crossings.toml comparator_trip --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/comparator_trip` |
| fast_hot_high | comparator_trip | Comparator trip error, worst over sense common modes 0.98 to 1.09 V, ff devices at 85 C and vdd_lv 1.08 V | at most 1.4 | 5.8379 | mV | missed on the schematic | `signoff sim crossings/crossings.toml comparator_trip --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/comparator_trip` |
| fast_hot_high | comparator_trip | Wrong comparator decisions for steps of -150 to +300 mV from the trip point | at most 0 | 0 | decisions | met on the schematic | `signoff sim crossings/crossings.toml comparator_trip --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/comparator_trip` |
| fast_hot_high | comparator_kickback | Error of the worst divider tap at the next decision against the stopped clock, real divider impedances | at most 1.4 | 0.016966 | mV | met on the schematic | `signoff sim crossings/crossings.toml comparator_kickback --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/comparator_kickback` |
| fast_hot_high | comparator_kickback | Peak kickback excursion of the worst divider tap | no limit | 0.19858 | mV | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml comparator_kickback --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/comparator_kickback` |
| fast_hot_high | comparator_kickback | Comparator power from vdd_lv, clocked at 100 MHz | at most 1 | 0.69821 | mW | met on the schematic | `signoff sim crossings/crossings.toml comparator_kickback --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/comparator_kickback` |
| fast_hot_high | comparator_decision | Rising clk to comp at vdd_lv/2, input 1.4 mV beyond the trip point | at most 2 | 0.2959 | ns | met on the schematic | `signoff sim crossings/crossings.toml comparator_decision --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/comparator_decision` |
| fast_hot_high | trim_offset | Settling of rep_c/3 at the comparator input to within a quarter LSB of load drop of its operating point after a 0.4 V step of rep_c through 400 ohm, clock stopped; the first decision comes 50 ns after a code change, and the replica itself takes up to 40 ns | at most 10 | 6.1321 | ns | met on the schematic | `signoff sim crossings/crossings.toml trim_offset --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/trim_offset` |
| slow_hot, DAC high | convert | Highest collector-emitter voltage of any HBT over the whole run, the DAC unit a fifth high | at most 1.5 | 1.352 | V | met on the schematic | `signoff sim crossings/dac_high.toml convert --corner slow_hot --samples 0 --out build/crossings/slow_hot/convert` |
| slow_hot, DAC high | convert | Conversion gain after calibration, the DAC unit a fifth high | at least 5 | 7.0531 | dB | met on the schematic | `signoff sim crossings/dac_high.toml convert --corner slow_hot --samples 0 --out build/crossings/slow_hot/convert` |

6 of the rows above are not met; rows marked measured have no limit.

## Findings

The runs above were made by `make crossings` on the design with the inputs' common-mode damping (doc/common-mode-stability.md), whose cells as finally rerun are those of commit a36883b and of every later commit up to 2231981, the drawn core with its bypass between the sides, base stoppers, and the drawn IF buffer. core_gain, core_pole, buffer_rout, port_impedance, bias_levels and replica_match were rerun with `python3 crossings/run.py --only core_gain,core_pole,buffer_rout,port_impedance,bias_levels,replica_match` once the LO shunts were set to 110 ohm and the tail dampers to 4.5 ohm behind 4 pF, and convert with `--only convert`; the other benches do not hold those blocks. fast_hot_high is the crossing of fast devices and passives at 85 C and 3.45 V, where the followers carry their most current. port_impedance holds the code that calibration picks at each crossing, from the crossing's own row of benches/lib/calibrated_code.spice, each found by `signoff sim crossings/crossings.toml calibrate --corner C --samples 0`: 13 at slow_cold_high, 9 at fast_hot_low, 19 at slow_devices_fast_passives, 5 at fast_devices_slow_passives and 6 at fast_hot_high.

The comparator misses its trip error at fast devices, 85 C and vdd_lv 1.08 V, where the sense common mode is highest (1.09 V, which needs vdd at 3.45 V): 5.84 mV at fast_hot_low and fast_hot_high and 8.0 mV at fast_devices_slow_passives, the edge of the bench's search. At 0.98 V of common mode the same crossing reads -0.13 mV. The sense input pair leaves saturation there. The case is kept as the row comparator_trip_hot_fast of signoff/dowqcal.toml and stands in signoff/pending; doc/failures/comparator-hot-fast-crossing.md gives the cause and the attempts.

The gain at an ideal trimmed tail is 5.23 dB at slow_devices_fast_passives and 10.48 dB at fast_devices_slow_passives. The specification holds the calibrated gain within 2 dB of typical's at its corners, and the four corners pair slow HBTs with slow passives. The degeneration bypass follows the passives, since its zero is R_E C, so at these two crossings it widens the range that it narrows at the corners. The LO's common-mode shunts take LO swing, and that costs most where the HBTs are slow and cold: at slow_devices_fast_passives core_gain read 5.80 dB before the damping, 4.84 dB with 90 ohm a pin and 5.23 dB with the 110 ohm that the design has (doc/common-mode-stability.md). After calibration, which picks code 19 there, convert gives 5.05 dB at slow_devices_fast_passives (`signoff sim crossings/crossings.toml convert --corner slow_devices_fast_passives --samples 0`), against 5.83 dB before the damping, so conv_gain still holds there by 0.05 dB. CI runs the four corners only, so this is no row there, and it is listed here and in doc/gain-margin.md.

The band edge misses the project's own 5 dB at the same crossing: 3.97 dB at 50 GHz RF, 34 GHz LO and 16 GHz IF with code 19 held (`signoff sim crossings/crossings.toml band_edge --corner slow_devices_fast_passives --samples 0`, which finds the crossing's own row of the code table), against 4.76 dB before the damping. It is listed here; the four corners meet the row.

The port bench's rows hold at every crossing. The differential real parts stay above 16 ohm, the RF and LO common-mode real parts above 3.3 ohm, and the common-mode two-port's least eigenvalue above 2.5 ohm, all on the whole macro at the crossing's calibrated code with both sources open. fast_cold, a corner that CI runs, has the least margin of the two-port, 0.73 ohm (doc/common-mode-stability.md).

replica_match reads 7.8 mV at fast_hot_high against its 8 mV, the least margin of the crossings' rows that are met.

core_gain once stopped at fast_devices_slow_passives with a time step too small in the bias block's LO diode 2 ns into the run, where the RF and LO sources started at full amplitude. The sources rise with a 100 ps envelope (benches/lib/driven_ports.spice), and a source of breakpoints holds the step near 5 ps from the tones' start, which cleared the same stop on trial cores with a bypassed degeneration.

The hbt_vce row holds at slow_hot with the DAC unit a fifth high (1.35 V against 1.5 V, and 7.05 dB of gain), so the follower and quad keep their V_CE through the whole search as DR6 asked.
