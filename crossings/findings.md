## Findings

The runs above were made by `make crossings` on the design with the inputs' common-mode damping (doc/common-mode-stability.md), whose cells as finally rerun are those of commit a36883b and of every later commit up to 2231981, the drawn core with its bypass between the sides, base stoppers, and the drawn IF buffer. core_gain, core_pole, buffer_rout, port_impedance, bias_levels and replica_match were rerun with `python3 crossings/run.py --only core_gain,core_pole,buffer_rout,port_impedance,bias_levels,replica_match` once the LO shunts were set to 110 ohm and the tail dampers to 4.5 ohm behind 4 pF, and convert with `--only convert`; the other benches do not hold those blocks. fast_hot_high is the crossing of fast devices and passives at 85 C and 3.45 V, where the followers carry their most current. port_impedance holds the code that calibration picks at each crossing, from the crossing's own row of benches/lib/calibrated_code.spice, each found by `signoff sim crossings/crossings.toml calibrate --corner C --samples 0`: 13 at slow_cold_high, 9 at fast_hot_low, 19 at slow_devices_fast_passives, 5 at fast_devices_slow_passives and 6 at fast_hot_high.

The comparator misses its trip error at fast devices, 85 C and vdd_lv 1.08 V, where the sense common mode is highest (1.09 V, which needs vdd at 3.45 V): 5.84 mV at fast_hot_low and fast_hot_high and 8.0 mV at fast_devices_slow_passives, the edge of the bench's search. At 0.98 V of common mode the same crossing reads -0.13 mV. The sense input pair leaves saturation there. The case is kept as the row comparator_trip_hot_fast of signoff/dowqcal.toml and stands in signoff/pending; doc/failures/comparator-hot-fast-crossing.md gives the cause and the attempts.

The gain at an ideal trimmed tail is 5.23 dB at slow_devices_fast_passives and 10.48 dB at fast_devices_slow_passives. The specification holds the calibrated gain within 2 dB of typical's at its corners, and the four corners pair slow HBTs with slow passives. The degeneration bypass follows the passives, since its zero is R_E C, so at these two crossings it widens the range that it narrows at the corners. The LO's common-mode shunts take LO swing, and that costs most where the HBTs are slow and cold: at slow_devices_fast_passives core_gain read 5.80 dB before the damping, 4.84 dB with 90 ohm a pin and 5.23 dB with the 110 ohm that the design has (doc/common-mode-stability.md). After calibration, which picks code 19 there, convert gives 5.05 dB at slow_devices_fast_passives (`signoff sim crossings/crossings.toml convert --corner slow_devices_fast_passives --samples 0`), against 5.83 dB before the damping, so conv_gain still holds there by 0.05 dB. CI runs the four corners only, so this is no row there, and it is listed here and in doc/gain-margin.md.

The band edge misses the project's own 5 dB at the same crossing: 3.97 dB at 50 GHz RF, 34 GHz LO and 16 GHz IF with code 19 held (`signoff sim crossings/crossings.toml band_edge --corner slow_devices_fast_passives --samples 0`, which finds the crossing's own row of the code table), against 4.76 dB before the damping. It is listed here; the four corners meet the row.

The port bench's rows hold at every crossing. The differential real parts stay above 16 ohm, the RF and LO common-mode real parts above 3.3 ohm, and the common-mode two-port's least eigenvalue above 2.5 ohm, all on the whole macro at the crossing's calibrated code with both sources open. fast_cold, a corner that CI runs, has the least margin of the two-port, 0.73 ohm (doc/common-mode-stability.md).

replica_match reads 7.8 mV at fast_hot_high against its 8 mV, the least margin of the crossings' rows that are met.

core_gain once stopped at fast_devices_slow_passives with a time step too small in the bias block's LO diode 2 ns into the run, where the RF and LO sources started at full amplitude. The sources rise with a 100 ps envelope (benches/lib/driven_ports.spice), and a source of breakpoints holds the step near 5 ps from the tones' start, which cleared the same stop on trial cores with a bypassed degeneration.

The hbt_vce row holds at slow_hot with the DAC unit a fifth high (1.35 V against 1.5 V, and 7.05 dB of gain), so the follower and quad keep their V_CE through the whole search as DR6 asked.
