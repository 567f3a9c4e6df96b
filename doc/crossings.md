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
| slow_cold_high | core_gain | Gain of core and buffer at an ideal tail trimmed to 400 mV of load drop, 42 GHz RF, 30 GHz LO at -6 dBm, 12 GHz IF; the stage gains are printed beside it | at least 5 | 7.2474 | dB | met on the schematic | `signoff sim crossings/crossings.toml core_gain --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/core_gain` |
| slow_cold_high | core_pole | Pole of each core output node with the buffer and the trimmed tail, so that the IF pole costs little at 12 GHz | at least 16 | 26.816 | GHz | met on the schematic | `signoff sim crossings/crossings.toml core_pole --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/core_pole` |
| slow_cold_high | buffer_rout | Output impedance of each IF buffer side at 12 GHz, with the trimmed core behind it | at most 20 | 11.002 | ohm | met on the schematic | `signoff sim crossings/crossings.toml buffer_rout --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/buffer_rout` |
| slow_cold_high | port_impedance | Smallest real part of the RF port's differential impedance from 1 to 300 GHz, without the source; the bypassed degeneration makes the bases regenerative, and a positive real part keeps the port passive in the mode of its 100 ohm differential source | at least 0 | 15.83 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/port_impedance` |
| slow_cold_high | port_impedance | Smallest real part of the LO port's differential impedance from 1 to 300 GHz, without the source | at least 0 | 18.437 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/port_impedance` |
| slow_cold_high | port_impedance | Smallest real part of the IF output port's differential impedance from 1 to 300 GHz, without the load | at least 0 | 1.5929 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/port_impedance` |
| slow_cold_high | port_impedance | Smallest real part of the RF port's common-mode impedance from 1 to 300 GHz, both pins against ground, on the bench's ideal tails; negative, so the port needs a resistive common-mode termination | no limit | -11.139 | ohm | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml port_impedance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/port_impedance` |
| slow_cold_high | port_impedance | Smallest real part of the LO port's common-mode impedance from 1 to 300 GHz, both pins against ground; the quad is a follower into its emitter nodes for the common mode, negative, so the port needs a resistive common-mode termination | no limit | -14.708 | ohm | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml port_impedance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/port_impedance` |
| slow_cold_high | port_impedance | Smallest real part of the IF output port's common-mode impedance from 1 to 300 GHz, both pins against ground, without the load | no limit | 0.50223 | ohm | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml port_impedance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/port_impedance` |
| slow_cold_high | bias_levels | Voltage across the tail DAC with the trimmed tail, at least the 0.55 V at which the DAC is shown to work | at least 0.55 | 0.80317 | V | met on the schematic | `signoff sim crossings/crossings.toml bias_levels --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/bias_levels` |
| slow_cold_high | bias_levels | Common mode of out_p and out_n with the trimmed tail, within the macro's port range | at least 0.75, at most 1.45 | 1.2188 | V | met on the schematic | `signoff sim crossings/crossings.toml bias_levels --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/bias_levels` |
| slow_cold_high | replica_match | Core load drop against the replica's at the code whose replica drop is closest to 400 mV, en high; half an LSB | at most 8 | 2.6636 | mV | met on the schematic | `signoff sim crossings/crossings.toml replica_match --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/replica_match` |
| slow_cold_high | dac_compliance | Core and replica current with 0.55 V against 0.9 V across the DAC, code 31, enabled | at most 1 | 0.71583 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/dac_compliance` |
| slow_cold_high | dac_compliance | Core current at code 0, at most the lowest tail that the trim needs (0.8 V over R_L at slow_hot) | at most 5.94 | 4.2202 | mA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/dac_compliance` |
| slow_cold_high | dac_compliance | Core current at code 31, at least the highest tail that the trim needs (0.8 V over R_L at fast_cold) | at least 10.9 | 14.118 | mA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/dac_compliance` |
| slow_cold_high | dac_compliance | Smallest step between adjacent codes, core and replica | at least 0.5 | 0.98412 | LSB | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/dac_compliance` |
| slow_cold_high | dac_compliance | Replica current against an eighth of the core current, worst code | at most 1 | 2.397e-09 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/dac_compliance` |
| slow_cold_high | dac_compliance | Difference of the tail_p and tail_n halves over their sum, worst code, both tails at 0.7 V; each transconductor side takes its DC current from its own half | at most 0.5 | 4.4564e-14 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_cold_high --samples 0 --out build/crossings/slow_cold_high/dac_compliance` |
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
| fast_hot_low | core_gain | Gain of core and buffer at an ideal tail trimmed to 400 mV of load drop, 42 GHz RF, 30 GHz LO at -6 dBm, 12 GHz IF; the stage gains are printed beside it | at least 5 | 8.7468 | dB | met on the schematic | `signoff sim crossings/crossings.toml core_gain --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/core_gain` |
| fast_hot_low | core_pole | Pole of each core output node with the buffer and the trimmed tail, so that the IF pole costs little at 12 GHz | at least 16 | 26.986 | GHz | met on the schematic | `signoff sim crossings/crossings.toml core_pole --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/core_pole` |
| fast_hot_low | buffer_rout | Output impedance of each IF buffer side at 12 GHz, with the trimmed core behind it | at most 20 | 10.261 | ohm | met on the schematic | `signoff sim crossings/crossings.toml buffer_rout --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/buffer_rout` |
| fast_hot_low | port_impedance | Smallest real part of the RF port's differential impedance from 1 to 300 GHz, without the source; the bypassed degeneration makes the bases regenerative, and a positive real part keeps the port passive in the mode of its 100 ohm differential source | at least 0 | 10.911 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/port_impedance` |
| fast_hot_low | port_impedance | Smallest real part of the LO port's differential impedance from 1 to 300 GHz, without the source | at least 0 | 16.022 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/port_impedance` |
| fast_hot_low | port_impedance | Smallest real part of the IF output port's differential impedance from 1 to 300 GHz, without the load | at least 0 | 1.608 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/port_impedance` |
| fast_hot_low | port_impedance | Smallest real part of the RF port's common-mode impedance from 1 to 300 GHz, both pins against ground, on the bench's ideal tails; negative, so the port needs a resistive common-mode termination | no limit | -11.023 | ohm | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/port_impedance` |
| fast_hot_low | port_impedance | Smallest real part of the LO port's common-mode impedance from 1 to 300 GHz, both pins against ground; the quad is a follower into its emitter nodes for the common mode, negative, so the port needs a resistive common-mode termination | no limit | -13.919 | ohm | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/port_impedance` |
| fast_hot_low | port_impedance | Smallest real part of the IF output port's common-mode impedance from 1 to 300 GHz, both pins against ground, without the load | no limit | 0.49895 | ohm | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/port_impedance` |
| fast_hot_low | bias_levels | Voltage across the tail DAC with the trimmed tail, at least the 0.55 V at which the DAC is shown to work | at least 0.55 | 0.78548 | V | met on the schematic | `signoff sim crossings/crossings.toml bias_levels --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/bias_levels` |
| fast_hot_low | bias_levels | Common mode of out_p and out_n with the trimmed tail, within the macro's port range | at least 0.75, at most 1.45 | 1.1316 | V | met on the schematic | `signoff sim crossings/crossings.toml bias_levels --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/bias_levels` |
| fast_hot_low | replica_match | Core load drop against the replica's at the code whose replica drop is closest to 400 mV, en high; half an LSB | at most 8 | 7.2499 | mV | met on the schematic | `signoff sim crossings/crossings.toml replica_match --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/replica_match` |
| fast_hot_low | dac_compliance | Core and replica current with 0.55 V against 0.9 V across the DAC, code 31, enabled | at most 1 | 0.75519 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/dac_compliance` |
| fast_hot_low | dac_compliance | Core current at code 0, at most the lowest tail that the trim needs (0.8 V over R_L at slow_hot) | at most 5.94 | 4.6344 | mA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/dac_compliance` |
| fast_hot_low | dac_compliance | Core current at code 31, at least the highest tail that the trim needs (0.8 V over R_L at fast_cold) | at least 10.9 | 15.428 | mA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/dac_compliance` |
| fast_hot_low | dac_compliance | Smallest step between adjacent codes, core and replica | at least 0.5 | 0.9783 | LSB | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/dac_compliance` |
| fast_hot_low | dac_compliance | Replica current against an eighth of the core current, worst code | at most 1 | 8.6489e-07 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/dac_compliance` |
| fast_hot_low | dac_compliance | Difference of the tail_p and tail_n halves over their sum, worst code, both tails at 0.7 V; each transconductor side takes its DC current from its own half | at most 0.5 | 3.0478e-14 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low/dac_compliance` |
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
| slow_devices_fast_passives | core_gain | Gain of core and buffer at an ideal tail trimmed to 400 mV of load drop, 42 GHz RF, 30 GHz LO at -6 dBm, 12 GHz IF; the stage gains are printed beside it | at least 5 | 5.8006 | dB | met on the schematic | `signoff sim crossings/crossings.toml core_gain --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/core_gain` |
| slow_devices_fast_passives | core_pole | Pole of each core output node with the buffer and the trimmed tail, so that the IF pole costs little at 12 GHz | at least 16 | 33.044 | GHz | met on the schematic | `signoff sim crossings/crossings.toml core_pole --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/core_pole` |
| slow_devices_fast_passives | buffer_rout | Output impedance of each IF buffer side at 12 GHz, with the trimmed core behind it | at most 20 | 10.66 | ohm | met on the schematic | `signoff sim crossings/crossings.toml buffer_rout --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/buffer_rout` |
| slow_devices_fast_passives | port_impedance | Smallest real part of the RF port's differential impedance from 1 to 300 GHz, without the source; the bypassed degeneration makes the bases regenerative, and a positive real part keeps the port passive in the mode of its 100 ohm differential source | at least 0 | 17.706 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/port_impedance` |
| slow_devices_fast_passives | port_impedance | Smallest real part of the LO port's differential impedance from 1 to 300 GHz, without the source | at least 0 | 18.527 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/port_impedance` |
| slow_devices_fast_passives | port_impedance | Smallest real part of the IF output port's differential impedance from 1 to 300 GHz, without the load | at least 0 | 1.6069 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/port_impedance` |
| slow_devices_fast_passives | port_impedance | Smallest real part of the RF port's common-mode impedance from 1 to 300 GHz, both pins against ground, on the bench's ideal tails; negative, so the port needs a resistive common-mode termination | no limit | -10.482 | ohm | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml port_impedance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/port_impedance` |
| slow_devices_fast_passives | port_impedance | Smallest real part of the LO port's common-mode impedance from 1 to 300 GHz, both pins against ground; the quad is a follower into its emitter nodes for the common mode, negative, so the port needs a resistive common-mode termination | no limit | -14.109 | ohm | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml port_impedance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/port_impedance` |
| slow_devices_fast_passives | port_impedance | Smallest real part of the IF output port's common-mode impedance from 1 to 300 GHz, both pins against ground, without the load | no limit | 0.50597 | ohm | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml port_impedance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/port_impedance` |
| slow_devices_fast_passives | bias_levels | Voltage across the tail DAC with the trimmed tail, at least the 0.55 V at which the DAC is shown to work | at least 0.55 | 0.61183 | V | met on the schematic | `signoff sim crossings/crossings.toml bias_levels --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/bias_levels` |
| slow_devices_fast_passives | bias_levels | Common mode of out_p and out_n with the trimmed tail, within the macro's port range | at least 0.75, at most 1.45 | 0.91684 | V | met on the schematic | `signoff sim crossings/crossings.toml bias_levels --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/bias_levels` |
| slow_devices_fast_passives | replica_match | Core load drop against the replica's at the code whose replica drop is closest to 400 mV, en high; half an LSB | at most 8 | 3.741 | mV | met on the schematic | `signoff sim crossings/crossings.toml replica_match --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/replica_match` |
| slow_devices_fast_passives | dac_compliance | Core and replica current with 0.55 V against 0.9 V across the DAC, code 31, enabled | at most 1 | 0.70615 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/dac_compliance` |
| slow_devices_fast_passives | dac_compliance | Core current at code 0, at most the lowest tail that the trim needs (0.8 V over R_L at slow_hot) | at most 5.94 | 4.4376 | mA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/dac_compliance` |
| slow_devices_fast_passives | dac_compliance | Core current at code 31, at least the highest tail that the trim needs (0.8 V over R_L at fast_cold) | at least 10.9 | 14.768 | mA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/dac_compliance` |
| slow_devices_fast_passives | dac_compliance | Smallest step between adjacent codes, core and replica | at least 0.5 | 0.97707 | LSB | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/dac_compliance` |
| slow_devices_fast_passives | dac_compliance | Replica current against an eighth of the core current, worst code | at most 1 | 2.7176e-09 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/dac_compliance` |
| slow_devices_fast_passives | dac_compliance | Difference of the tail_p and tail_n halves over their sum, worst code, both tails at 0.7 V; each transconductor side takes its DC current from its own half | at most 0.5 | 2.1258e-14 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/dac_compliance` |
| slow_devices_fast_passives | dac_compliance | Current of the core's 31 code units with en low, the fixed units aside | at most 1 | 3.846e-05 | uA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/dac_compliance` |
| slow_devices_fast_passives | dac_settle | Replica settling to a quarter LSB after a 16 LSB code step into the replica's 400 ohm | at most 40 | 29.88 | ns | met on the schematic | `signoff sim crossings/crossings.toml dac_settle --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/dac_settle` |
| slow_devices_fast_passives | comparator_trip | Comparator trip error, worst over sense common modes 0.98 to 1.09 V, at vdd_lv 1.08 and 1.32 V | at most 1.4 | 0.47461 | mV | met on the schematic | `signoff sim crossings/crossings.toml comparator_trip --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/comparator_trip` |
| slow_devices_fast_passives | comparator_trip | Comparator trip error, worst over sense common modes 0.98 to 1.09 V, ff devices at 85 C and vdd_lv 1.08 V | at most 1.4 | 0.22852 | mV | met on the schematic | `signoff sim crossings/crossings.toml comparator_trip --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/comparator_trip` |
| slow_devices_fast_passives | comparator_trip | Wrong comparator decisions for steps of -150 to +300 mV from the trip point | at most 0 | 0 | decisions | met on the schematic | `signoff sim crossings/crossings.toml comparator_trip --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/comparator_trip` |
| slow_devices_fast_passives | comparator_kickback | Error of the worst divider tap at the next decision against the stopped clock, real divider impedances | at most 1.4 | 0.03385 | mV | met on the schematic | `signoff sim crossings/crossings.toml comparator_kickback --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/comparator_kickback` |
| slow_devices_fast_passives | comparator_kickback | Peak kickback excursion of the worst divider tap | no limit | 0.36354 | mV | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml comparator_kickback --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/comparator_kickback` |
| slow_devices_fast_passives | comparator_kickback | Comparator power from vdd_lv, clocked at 100 MHz | at most 1 | 0.45348 | mW | met on the schematic | `signoff sim crossings/crossings.toml comparator_kickback --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/comparator_kickback` |
| slow_devices_fast_passives | comparator_decision | Rising clk to comp at vdd_lv/2, input 1.4 mV beyond the trip point | at most 2 | 0.6252 | ns | met on the schematic | `signoff sim crossings/crossings.toml comparator_decision --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/comparator_decision` |
| slow_devices_fast_passives | trim_offset | Settling of rep_c/3 at the comparator input to within a quarter LSB of load drop of its operating point after a 0.4 V step of rep_c through 400 ohm, clock stopped; the first decision comes 50 ns after a code change, and the replica itself takes up to 40 ns | at most 10 | 5.8617 | ns | met on the schematic | `signoff sim crossings/crossings.toml trim_offset --corner slow_devices_fast_passives --samples 0 --out build/crossings/slow_devices_fast_passives/trim_offset` |
| fast_devices_slow_passives | core_gain | Gain of core and buffer at an ideal tail trimmed to 400 mV of load drop, 42 GHz RF, 30 GHz LO at -6 dBm, 12 GHz IF; the stage gains are printed beside it | at least 5 | 9.6658 | dB | met on the schematic | `signoff sim crossings/crossings.toml core_gain --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/core_gain` |
| fast_devices_slow_passives | core_pole | Pole of each core output node with the buffer and the trimmed tail, so that the IF pole costs little at 12 GHz | at least 16 | 21.68 | GHz | met on the schematic | `signoff sim crossings/crossings.toml core_pole --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/core_pole` |
| fast_devices_slow_passives | buffer_rout | Output impedance of each IF buffer side at 12 GHz, with the trimmed core behind it | at most 20 | 10.777 | ohm | met on the schematic | `signoff sim crossings/crossings.toml buffer_rout --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/buffer_rout` |
| fast_devices_slow_passives | port_impedance | Smallest real part of the RF port's differential impedance from 1 to 300 GHz, without the source; the bypassed degeneration makes the bases regenerative, and a positive real part keeps the port passive in the mode of its 100 ohm differential source | at least 0 | 8.5482 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/port_impedance` |
| fast_devices_slow_passives | port_impedance | Smallest real part of the LO port's differential impedance from 1 to 300 GHz, without the source | at least 0 | 15.552 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/port_impedance` |
| fast_devices_slow_passives | port_impedance | Smallest real part of the IF output port's differential impedance from 1 to 300 GHz, without the load | at least 0 | 1.5922 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/port_impedance` |
| fast_devices_slow_passives | port_impedance | Smallest real part of the RF port's common-mode impedance from 1 to 300 GHz, both pins against ground, on the bench's ideal tails; negative, so the port needs a resistive common-mode termination | no limit | -11.893 | ohm | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml port_impedance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/port_impedance` |
| fast_devices_slow_passives | port_impedance | Smallest real part of the LO port's common-mode impedance from 1 to 300 GHz, both pins against ground; the quad is a follower into its emitter nodes for the common mode, negative, so the port needs a resistive common-mode termination | no limit | -14.724 | ohm | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml port_impedance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/port_impedance` |
| fast_devices_slow_passives | port_impedance | Smallest real part of the IF output port's common-mode impedance from 1 to 300 GHz, both pins against ground, without the load | no limit | 0.49488 | ohm | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml port_impedance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/port_impedance` |
| fast_devices_slow_passives | bias_levels | Voltage across the tail DAC with the trimmed tail, at least the 0.55 V at which the DAC is shown to work | at least 0.55 | 0.96986 | V | met on the schematic | `signoff sim crossings/crossings.toml bias_levels --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/bias_levels` |
| fast_devices_slow_passives | bias_levels | Common mode of out_p and out_n with the trimmed tail, within the macro's port range | at least 0.75, at most 1.45 | 1.4342 | V | met on the schematic | `signoff sim crossings/crossings.toml bias_levels --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/bias_levels` |
| fast_devices_slow_passives | replica_match | Core load drop against the replica's at the code whose replica drop is closest to 400 mV, en high; half an LSB | at most 8 | 5.5211 | mV | met on the schematic | `signoff sim crossings/crossings.toml replica_match --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/replica_match` |
| fast_devices_slow_passives | dac_compliance | Core and replica current with 0.55 V against 0.9 V across the DAC, code 31, enabled | at most 1 | 0.74365 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/dac_compliance` |
| fast_devices_slow_passives | dac_compliance | Core current at code 0, at most the lowest tail that the trim needs (0.8 V over R_L at slow_hot) | at most 5.94 | 4.3693 | mA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/dac_compliance` |
| fast_devices_slow_passives | dac_compliance | Core current at code 31, at least the highest tail that the trim needs (0.8 V over R_L at fast_cold) | at least 10.9 | 14.594 | mA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/dac_compliance` |
| fast_devices_slow_passives | dac_compliance | Smallest step between adjacent codes, core and replica | at least 0.5 | 0.98289 | LSB | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/dac_compliance` |
| fast_devices_slow_passives | dac_compliance | Replica current against an eighth of the core current, worst code | at most 1 | 9.0438e-07 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/dac_compliance` |
| fast_devices_slow_passives | dac_compliance | Difference of the tail_p and tail_n halves over their sum, worst code, both tails at 0.7 V; each transconductor side takes its DC current from its own half | at most 0.5 | 3.588e-14 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/dac_compliance` |
| fast_devices_slow_passives | dac_compliance | Current of the core's 31 code units with en low, the fixed units aside | at most 1 | 0.0024062 | uA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/dac_compliance` |
| fast_devices_slow_passives | dac_settle | Replica settling to a quarter LSB after a 16 LSB code step into the replica's 400 ohm | at most 40 | 31.692 | ns | met on the schematic | `signoff sim crossings/crossings.toml dac_settle --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/dac_settle` |
| fast_devices_slow_passives | comparator_trip | Comparator trip error, worst over sense common modes 0.98 to 1.09 V, at vdd_lv 1.08 and 1.32 V | at most 1.4 | 7.9981 | mV | missed on the schematic | `signoff sim crossings/crossings.toml comparator_trip --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/comparator_trip` |
| fast_devices_slow_passives | comparator_trip | Comparator trip error, worst over sense common modes 0.98 to 1.09 V, ff devices at 85 C and vdd_lv 1.08 V | at most 1.4 | 7.9981 | mV | missed on the schematic | `signoff sim crossings/crossings.toml comparator_trip --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/comparator_trip` |
| fast_devices_slow_passives | comparator_trip | Wrong comparator decisions for steps of -150 to +300 mV from the trip point | at most 0 | 0 | decisions | met on the schematic | `signoff sim crossings/crossings.toml comparator_trip --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/comparator_trip` |
| fast_devices_slow_passives | comparator_kickback | Error of the worst divider tap at the next decision against the stopped clock, real divider impedances | at most 1.4 | 0.014969 | mV | met on the schematic | `signoff sim crossings/crossings.toml comparator_kickback --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/comparator_kickback` |
| fast_devices_slow_passives | comparator_kickback | Peak kickback excursion of the worst divider tap | no limit | 0.26541 | mV | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml comparator_kickback --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/comparator_kickback` |
| fast_devices_slow_passives | comparator_kickback | Comparator power from vdd_lv, clocked at 100 MHz | at most 1 | 0.60567 | mW | met on the schematic | `signoff sim crossings/crossings.toml comparator_kickback --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/comparator_kickback` |
| fast_devices_slow_passives | comparator_decision | Rising clk to comp at vdd_lv/2, input 1.4 mV beyond the trip point | at most 2 | 0.2985 | ns | met on the schematic | `signoff sim crossings/crossings.toml comparator_decision --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/comparator_decision` |
| fast_devices_slow_passives | trim_offset | Settling of rep_c/3 at the comparator input to within a quarter LSB of load drop of its operating point after a 0.4 V step of rep_c through 400 ohm, clock stopped; the first decision comes 50 ns after a code change, and the replica itself takes up to 40 ns | at most 10 | 5.5215 | ns | met on the schematic | `signoff sim crossings/crossings.toml trim_offset --corner fast_devices_slow_passives --samples 0 --out build/crossings/fast_devices_slow_passives/trim_offset` |
| fast_hot_high | core_gain | Gain of core and buffer at an ideal tail trimmed to 400 mV of load drop, 42 GHz RF, 30 GHz LO at -6 dBm, 12 GHz IF; the stage gains are printed beside it | at least 5 | 8.8776 | dB | met on the schematic | `signoff sim crossings/crossings.toml core_gain --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/core_gain` |
| fast_hot_high | core_pole | Pole of each core output node with the buffer and the trimmed tail, so that the IF pole costs little at 12 GHz | at least 16 | 27.233 | GHz | met on the schematic | `signoff sim crossings/crossings.toml core_pole --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/core_pole` |
| fast_hot_high | buffer_rout | Output impedance of each IF buffer side at 12 GHz, with the trimmed core behind it | at most 20 | 9.7026 | ohm | met on the schematic | `signoff sim crossings/crossings.toml buffer_rout --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/buffer_rout` |
| fast_hot_high | port_impedance | Smallest real part of the RF port's differential impedance from 1 to 300 GHz, without the source; the bypassed degeneration makes the bases regenerative, and a positive real part keeps the port passive in the mode of its 100 ohm differential source | at least 0 | 10.887 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/port_impedance` |
| fast_hot_high | port_impedance | Smallest real part of the LO port's differential impedance from 1 to 300 GHz, without the source | at least 0 | 16 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/port_impedance` |
| fast_hot_high | port_impedance | Smallest real part of the IF output port's differential impedance from 1 to 300 GHz, without the load | at least 0 | 1.6548 | ohm | met on the schematic | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/port_impedance` |
| fast_hot_high | port_impedance | Smallest real part of the RF port's common-mode impedance from 1 to 300 GHz, both pins against ground, on the bench's ideal tails; negative, so the port needs a resistive common-mode termination | no limit | -11.066 | ohm | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/port_impedance` |
| fast_hot_high | port_impedance | Smallest real part of the LO port's common-mode impedance from 1 to 300 GHz, both pins against ground; the quad is a follower into its emitter nodes for the common mode, negative, so the port needs a resistive common-mode termination | no limit | -14.092 | ohm | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/port_impedance` |
| fast_hot_high | port_impedance | Smallest real part of the IF output port's common-mode impedance from 1 to 300 GHz, both pins against ground, without the load | no limit | 0.51782 | ohm | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml port_impedance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/port_impedance` |
| fast_hot_high | bias_levels | Voltage across the tail DAC with the trimmed tail, at least the 0.55 V at which the DAC is shown to work | at least 0.55 | 0.95305 | V | met on the schematic | `signoff sim crossings/crossings.toml bias_levels --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/bias_levels` |
| fast_hot_high | bias_levels | Common mode of out_p and out_n with the trimmed tail, within the macro's port range | at least 0.75, at most 1.45 | 1.4176 | V | met on the schematic | `signoff sim crossings/crossings.toml bias_levels --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/bias_levels` |
| fast_hot_high | replica_match | Core load drop against the replica's at the code whose replica drop is closest to 400 mV, en high; half an LSB | at most 8 | 7.7957 | mV | met on the schematic | `signoff sim crossings/crossings.toml replica_match --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/replica_match` |
| fast_hot_high | dac_compliance | Core and replica current with 0.55 V against 0.9 V across the DAC, code 31, enabled | at most 1 | 0.79712 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/dac_compliance` |
| fast_hot_high | dac_compliance | Core current at code 0, at most the lowest tail that the trim needs (0.8 V over R_L at slow_hot) | at most 5.94 | 5.2252 | mA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/dac_compliance` |
| fast_hot_high | dac_compliance | Core current at code 31, at least the highest tail that the trim needs (0.8 V over R_L at fast_cold) | at least 10.9 | 17.432 | mA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/dac_compliance` |
| fast_hot_high | dac_compliance | Smallest step between adjacent codes, core and replica | at least 0.5 | 0.98113 | LSB | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/dac_compliance` |
| fast_hot_high | dac_compliance | Replica current against an eighth of the core current, worst code | at most 1 | 8.3391e-07 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/dac_compliance` |
| fast_hot_high | dac_compliance | Difference of the tail_p and tail_n halves over their sum, worst code, both tails at 0.7 V; each transconductor side takes its DC current from its own half | at most 0.5 | 2.4899e-14 | % | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/dac_compliance` |
| fast_hot_high | dac_compliance | Current of the core's 31 code units with en low, the fixed units aside | at most 1 | 0.0027584 | uA | met on the schematic | `signoff sim crossings/crossings.toml dac_compliance --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/dac_compliance` |
| fast_hot_high | dac_settle | Replica settling to a quarter LSB after a 16 LSB code step into the replica's 400 ohm | at most 40 | 29.291 | ns | met on the schematic | `signoff sim crossings/crossings.toml dac_settle --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/dac_settle` |
| fast_hot_high | comparator_trip | Comparator trip error, worst over sense common modes 0.98 to 1.09 V, at vdd_lv 1.08 and 1.32 V | at most 1.4 | 5.8379 | mV | missed on the schematic | `signoff sim crossings/crossings.toml comparator_trip --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/comparator_trip` |
| fast_hot_high | comparator_trip | Comparator trip error, worst over sense common modes 0.98 to 1.09 V, ff devices at 85 C and vdd_lv 1.08 V | at most 1.4 | 5.8379 | mV | missed on the schematic | `signoff sim crossings/crossings.toml comparator_trip --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/comparator_trip` |
| fast_hot_high | comparator_trip | Wrong comparator decisions for steps of -150 to +300 mV from the trip point | at most 0 | 0 | decisions | met on the schematic | `signoff sim crossings/crossings.toml comparator_trip --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/comparator_trip` |
| fast_hot_high | comparator_kickback | Error of the worst divider tap at the next decision against the stopped clock, real divider impedances | at most 1.4 | 0.016966 | mV | met on the schematic | `signoff sim crossings/crossings.toml comparator_kickback --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/comparator_kickback` |
| fast_hot_high | comparator_kickback | Peak kickback excursion of the worst divider tap | no limit | 0.19858 | mV | measured on the schematic (stretch) | `signoff sim crossings/crossings.toml comparator_kickback --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/comparator_kickback` |
| fast_hot_high | comparator_kickback | Comparator power from vdd_lv, clocked at 100 MHz | at most 1 | 0.69821 | mW | met on the schematic | `signoff sim crossings/crossings.toml comparator_kickback --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/comparator_kickback` |
| fast_hot_high | comparator_decision | Rising clk to comp at vdd_lv/2, input 1.4 mV beyond the trip point | at most 2 | 0.2959 | ns | met on the schematic | `signoff sim crossings/crossings.toml comparator_decision --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/comparator_decision` |
| fast_hot_high | trim_offset | Settling of rep_c/3 at the comparator input to within a quarter LSB of load drop of its operating point after a 0.4 V step of rep_c through 400 ohm, clock stopped; the first decision comes 50 ns after a code change, and the replica itself takes up to 40 ns | at most 10 | 6.1321 | ns | met on the schematic | `signoff sim crossings/crossings.toml trim_offset --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high/trim_offset` |
| slow_hot, DAC high | convert | Highest collector-emitter voltage of any HBT over the whole run, the DAC unit a fifth high | at most 1.5 | 1.3265 | V | met on the schematic | `signoff sim crossings/dac_high.toml convert --corner slow_hot --samples 0 --out build/crossings/slow_hot/convert` |
| slow_hot, DAC high | convert | Conversion gain after calibration, the DAC unit a fifth high | at least 5 | 6.8102 | dB | met on the schematic | `signoff sim crossings/dac_high.toml convert --corner slow_hot --samples 0 --out build/crossings/slow_hot/convert` |

6 of the rows above are not met; rows marked measured have no limit.

## Findings

The runs above were made by `make crossings` on commit 6651ecb, whose cells are those of the drawn core with its degeneration bypass and base stoppers and of the drawn IF buffer; port_impedance was rerun with `python3 crossings/run.py --only port_impedance` after its deck was given the macro's IF run. fast_hot_high is a crossing added with this run: fast devices and passives at 85 C and 3.45 V, where the followers carry their most current.

The comparator misses its trip error at fast devices, 85 C and vdd_lv 1.08 V, where the sense common mode is highest (1.09 V, which needs vdd at 3.45 V): 5.84 mV at fast_hot_low and fast_hot_high and 8.0 mV at fast_devices_slow_passives, the edge of the bench's search. At 0.98 V of common mode the same crossing reads -0.13 mV. The sense input pair leaves saturation there. The case is kept as the row comparator_trip_hot_fast of signoff/dowqcal.toml and stands in signoff/pending; doc/failures/comparator-hot-fast-crossing.md gives the cause and the attempts.

The gain at an ideal trimmed tail is 5.80 dB at slow_devices_fast_passives and 9.67 dB at fast_devices_slow_passives, against 8.22 dB at tt on the same commit: 2.42 dB below tt and 1.45 dB above it. The specification holds the calibrated gain within 2 dB of typical's at its corners, and the four corners pair slow HBTs with slow passives. The degeneration bypass follows the passives, since its zero is R_E C, so at these two crossings it widens the range that it narrows at the corners; before the bypass the first crossing lay 1.94 dB below tt (doc/gain-margin.md). After calibration, which picks code 19 there (`signoff sim crossings/crossings.toml calibrate --corner slow_devices_fast_passives --samples 0`, 1 LSB from the replica's closest code), convert gives 5.83 dB at slow_devices_fast_passives (`signoff sim crossings/crossings.toml convert --corner slow_devices_fast_passives --samples 0`), 2.47 dB below the 8.30 dB of tt; conv_gain holds there. CI runs the four corners only, so this is no row there, and it is listed here and in doc/gain-margin.md.

The band edge misses the project's own 5 dB at the same crossing: 4.76 dB at 50 GHz RF, 34 GHz LO and 16 GHz IF with code 19 held. band_edge finds its code by vdd and temperature, and this crossing shares slow_cold's, so the run used a scratch deck that includes benches/lib/held_code_convert.spice with the tones at 50 and 34 GHz and the code set to 19, run by signoff sim at the crossing with `python3 -m measure.post convert --no-vce --rf 50e9 --intermediate 16e9` as its post. It is listed here; the four corners meet the row.

The port bench's differential real parts stay positive at every crossing (RF 8.5 ohm at least, at fast_devices_slow_passives). Its common-mode real parts read -10 to -15 ohm at every crossing as at the corners: the quad is a follower into its emitter nodes' capacitance for the LO's common mode, and the bench's ideal tails leave the transconductors' emitters free for the RF's. They are printed rows, and each port needs a resistive common-mode termination (doc/datasheet.md).

replica_match reads 7.8 mV at fast_hot_high against its 8 mV, the least margin of the crossings' rows that are met.

core_gain once stopped at fast_devices_slow_passives with a time step too small in the bias block's LO diode 2 ns into the run, where the RF and LO sources started at full amplitude. The sources rise with a 100 ps envelope (benches/lib/driven_ports.spice), and a source of breakpoints holds the step near 5 ps from the tones' start, which cleared the same stop on trial cores with a bypassed degeneration.

The hbt_vce row holds at slow_hot with the DAC unit a fifth high (1.33 V against 1.5 V), so the follower and quad keep their V_CE through the whole search as DR6 asked.
