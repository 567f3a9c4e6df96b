## Findings

The runs above were made by `make crossings` on commit 6651ecb, whose cells are those of the drawn core with its degeneration bypass and base stoppers and of the drawn IF buffer; port_impedance was rerun with `python3 crossings/run.py --only port_impedance` after its deck was given the macro's IF run. fast_hot_high is a crossing added with this run: fast devices and passives at 85 C and 3.45 V, where the followers carry their most current.

The comparator misses its trip error at fast devices, 85 C and vdd_lv 1.08 V, where the sense common mode is highest (1.09 V, which needs vdd at 3.45 V): 5.84 mV at fast_hot_low and fast_hot_high and 8.0 mV at fast_devices_slow_passives, the edge of the bench's search. At 0.98 V of common mode the same crossing reads -0.13 mV. The sense input pair leaves saturation there. The case is kept as the row comparator_trip_hot_fast of signoff/dowqcal.toml and stands in signoff/pending; doc/failures/comparator-hot-fast-crossing.md gives the cause and the attempts.

The gain at an ideal trimmed tail is 5.80 dB at slow_devices_fast_passives and 9.67 dB at fast_devices_slow_passives, against 8.22 dB at tt on the same commit: 2.42 dB below tt and 1.45 dB above it. The specification holds the calibrated gain within 2 dB of typical's at its corners, and the four corners pair slow HBTs with slow passives. The degeneration bypass follows the passives, since its zero is R_E C, so at these two crossings it widens the range that it narrows at the corners; before the bypass the first crossing lay 1.94 dB below tt (doc/gain-margin.md). After calibration, which picks code 19 there (`signoff sim crossings/crossings.toml calibrate --corner slow_devices_fast_passives --samples 0`, 1 LSB from the replica's closest code), convert gives 5.83 dB at slow_devices_fast_passives (`signoff sim crossings/crossings.toml convert --corner slow_devices_fast_passives --samples 0`), 2.47 dB below the 8.30 dB of tt; conv_gain holds there. CI runs the four corners only, so this is no row there, and it is listed here and in doc/gain-margin.md.

The band edge misses the project's own 5 dB at the same crossing: 4.76 dB at 50 GHz RF, 34 GHz LO and 16 GHz IF with code 19 held. band_edge finds its code by vdd and temperature, and this crossing shares slow_cold's, so the run used a scratch deck that includes benches/lib/held_code_convert.spice with the tones at 50 and 34 GHz and the code set to 19, run by signoff sim at the crossing with `python3 -m measure.post convert --no-vce --rf 50e9 --intermediate 16e9` as its post. It is listed here; the four corners meet the row.

The port bench's differential real parts stay positive at every crossing (RF 8.5 ohm at least, at fast_devices_slow_passives). Its common-mode real parts read -10 to -15 ohm at every crossing as at the corners: the quad is a follower into its emitter nodes' capacitance for the LO's common mode, and the bench's ideal tails leave the transconductors' emitters free for the RF's. They are printed rows, and each port needs a resistive common-mode termination (doc/datasheet.md).

replica_match reads 7.8 mV at fast_hot_high against its 8 mV, the least margin of the crossings' rows that are met.

core_gain once stopped at fast_devices_slow_passives with a time step too small in the bias block's LO diode 2 ns into the run, where the RF and LO sources started at full amplitude. The sources rise with a 100 ps envelope (benches/lib/driven_ports.spice), and a source of breakpoints holds the step near 5 ps from the tones' start, which cleared the same stop on trial cores with a bypassed degeneration.

The hbt_vce row holds at slow_hot with the DAC unit a fifth high (1.33 V against 1.5 V), so the follower and quad keep their V_CE through the whole search as DR6 asked.
