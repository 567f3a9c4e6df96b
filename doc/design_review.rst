Design review
=============

The plan was reviewed before any circuit was designed, and a second review of the
plan followed (R1, R2). After the first build the plan's second revision was reviewed
again (DR13 to DR15). Each finding below names the case that failed, how serious it was,
what was changed, and the test or run in this project that covers it. Rows that
name a bench refer to signoff/dowqcal.toml; rows that are still open stand in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The gain budget left out r_e, r_b and the level-shift diode; worked through, slow_hot came to 3.1 dB.
     - high
     - Eight Nx 1 transconductor instances a side with r_e counted; followers Nx 8 a side at 5 mA;
       diode bypassed by a 5 pF MIM.
     - convert at every corner (conv_gain); buffer_rout (buffer_output_resistance, at most 20 ohm at 12 GHz).
   * - DR2
     - The trim holds I_tail R_L, not R_L C; at slow_hot a 50 fF output node cost 3.1 to 3.5 dB at 12 GHz.
     - high
     - The node came to 46 to 57 fF, above the 35 fF aim, so the fallback was taken: R_L and R_E halved
       (100 ohm and 19 ohm a side) at 8 mA of tail. The pole is 23 GHz at slow_hot.
     - core_pole (core_output_pole, at least 16 GHz at every corner); gain_spread_db.
   * - DR3
     - A StrongARM with two input pairs trips off target as the two common modes differ (1 to 3 LSB).
     - high
     - Static preamplifier with two NMOS pairs, each with its own equal tail current, ahead of the latch.
     - comparator_trip (comparator_trip_error over sense common modes 0.98 to 1.09 V, vdd_lv 1.08 and 1.32 V);
       calibrate (cal_code_error).
   * - DR4
     - Latch kickback of about 0.4 V on the 43 kOhm divider taps.
     - high
     - The preamplifier isolates the taps.
     - comparator_kickback with cells/sense.spice driving the inputs (comparator_kickback); calibrate.
   * - DR5
     - One instance a side leaks the transconductor offset to about 24 dB of LO-to-IF isolation.
     - high
     - Eight separate instances a side, no m copies.
     - isolation with 20 fixed-seed samples (lo_if_isolation); tests/test_cells.py counts the instances.
       The split tail of DR14 later removed the offset's path, and the count fell to four (DR13).
   * - DR6
     - Follower V_CE reached 1.58 to 1.63 V during the MSB trial.
     - high
     - The core's code units conduct only after done drives en, so the core carries only the DAC's fixed
       13 units through the search; reset code 0; hbt_vce over the whole run. An idle core put 1.5 V across
       the quad instead (doc/failures/quad-vce-idle-core.md), which is why the fixed units stay on.
     - convert (hbt_vce, every HBT from the ramp on); `make crossings` runs convert at slow_hot with the
       DAC reference a fifth high (doc/crossings.md).
   * - DR7
     - The replica current was stated as I_tail/8 and I_tail/16.
     - medium
     - I_rep = I_tail/8 into 4 R_L, stated once in cells/replica.spice and cells/tail_dac.spice.
     - replica_match (replica_core_match); dac_compliance (dac_ratio).
   * - DR8
     - Convert at a fixed 0.5 ps step would take about 9 minutes a run.
     - medium
     - 50 ps maximum step through ramp and search, RF and LO started 120 ns after done, a 0.5 ps step over
       the last 3 ns only. One run took 177 s at tt.
     - One convert run timed at 20, 50 and 100 ps (README); .ci/run prints the time of each stage.
   * - DR9
     - A 1.2 V quad V_CE left the DAC 0.57 V at slow_cold.
     - low
     - LO bias near vdd minus 0.55 V; the DAC is shown working at 0.55 V.
     - dac_compliance (dac_compliance); bias_levels (dac_headroom).
   * - DR10
     - The output common mode was misstated as 1.2 to 1.5 V.
     - low
     - The port range is 0.75 to 1.45 V; the hv tails are held in saturation there.
     - bias_levels (output_common_mode, out_p and out_n printed).
   * - DR11
     - The divider current and the followers' base current load only one of the two loads.
     - low
     - Both terms are counted (about 5 mV and 2 to 4 mV). The ladder at first kept its taps and left the
       core's trip a quarter LSB above 400 mV; once the extracted core made slow_hot's quantization decide
       the spread, the ladder went to 5 of 43.5 units, which puts the core's trip half an LSB above 400 mV.
     - replica_match (replica_core_match, at most 8 mV) at every corner.
   * - DR12
     - Capacitance-only extraction hides the emitter wiring resistance.
     - medium
     - Emitter, tail and load wiring is drawn wide and short, and layout/core.py counts each emitter
       path's squares and fails above 1 ohm.
     - `make gds` (layout/core.py prints the table of emitter paths; doc/layout.md).
   * - DR13
     - The slow_hot gain falls to about 4.6 dB once the drawn core's wiring is added; with wire loads on
       every drawn net the first build's schematic gave 4.39 dB at slow_hot at its trimmed tail.
     - high
     - Four Nx 1 transconductor instances a side with one 50 ohm unit each (12.5 ohm a side), followers at
       7 mA, a 1 pF bridge; wire loads on every net the core carries until the layout replaced them.
       The schematic reached 6.43 dB at slow_hot and 1.78 dB of spread (doc/gain-margin.md); the drawn core
       carries more than its budgets on the IF and quad-emitter nodes (doc/attempts/core-wiring.md), and the
       extracted core gives 5.92 dB at slow_hot and 1.94 dB of spread once the trim centres the core's drop.
     - core_gain at every corner (signal_path_gain, stage gains printed); convert (conv_gain,
       gain_spread_db) on the extracted core; signoff/core.toml (wiring_if at most 10 fF, wiring_rf_lo at
       most 8 fF).
   * - DR14
     - After the split tail the quad's C_BC mismatch leaves about 35 dB in the worst sample, and 1.5 fF of
       unpaired LO-to-IF wiring would bring it to 30 dB.
     - high
     - Split DAC halves and two tail ports bridged by a MIM; each quad device two Nx 1 instances; LO and IF
       cross only in mirrored pairs. The worst of 20 samples came to 34.2 dB on the schematic with four
       transconductor instances a side and its wire loads, and 37.9 dB on the extracted core
       (doc/failures/isolation-offset.md gives each group's share).
     - isolation with 20 samples on the extracted core (lo_if_isolation); core_feedthrough in
       signoff/core.toml, the core alone with no mismatch; dac_compliance (dac_half_balance).
   * - DR15
     - Sense-divider mismatch puts about 7 % of parts 2 LSB or more off the best code, which calibrate,
       run without mismatch, cannot show.
     - medium
     - Four times the area still left one sample at 1.08 LSB, so the rhigh divider units have sixteen
       times the first build's area, a MIM across each unit so that a step divides at once, and ladder
       units of four times the area (doc/trim-accuracy.md). The comparator's offset is now the larger share.
     - trim_offset with 20 fixed-seed samples (trim_trip_point, within 1 LSB of load drop; divider_settle,
       at most 10 ns at every corner).
   * - R1
     - Gain and isolation rows are judged on the schematic core, never on the extracted one, so a 55 fF
       drawn node at slow_hot would pass at 6.1 dB where the real gain is about 4.5 dB.
     - high
     - The drawn core and replica get a configuration of kind analog with DRC and LVS, and convert and
       isolation take the extracted mixer_core and label their figures as extracted.
     - signoff/core.toml (DRC, LVS, core_feedthrough, wiring rows); signoff/dowqcal.toml gives mixer_core
       and replica their layout, so convert, convert_fixed, isolation and calibrate simulate the extracted
       netlist, and the README labels each figure.
   * - R2
     - comp had no stated polarity, and the benches' inverter belonged to neither part; a user wiring the
       macro's comp straight to the logic would have inverted every decision and trimmed to code 31.
     - high
     - comp high means the replica drop is below target and the bit is kept, stated in both port lists;
       the benches pass comp through a non-inverting kit buffer.
     - convert, isolation and calibrate run the logic through sg13g2_buf_1 on comp (cal_code_error).

Changes made during design
--------------------------

The first full runs of the circuit found these cases, which the review had not. Each changed the
plan as stated and is covered as shown.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Change
     - Covered by
   * - D1
     - With the whole core DAC off during the search the quad saw 1.49 V at tt and more at fast_cold.
     - high
     - The DAC's fixed 13 units bypass en; the LO bias drop is 0.51 V instead of 0.55 V.
     - convert (hbt_vce over the whole run).
   * - D2
     - The comparator's preamplifier took 52 ns to recover from the 16 LSB trial, so the MSB was judged on
       the old input and the search ended on code 16.
     - high
     - Faster first three preamplifier stages, and the logic waits 5 cycles instead of 4 before each
       decision; done rises at cycle 38, within the 40 allowed.
     - calibrate at every corner (cal_code_error, cal_cycles).
   * - D3
     - The search keeps the highest code whose drop is below its trip point, so with the trip at 400 mV it
       picked the code below the closest one (1 LSB at tt).
     - medium
     - The ladder puts the trip half an LSB above 400 mV (5 of 44 units, later 5 of 43.5 for the core's drop,
       see DR11).
     - calibrate (cal_code_error).
   * - D4
     - The specification has RF cross IF at right angles. In the drawn core the RF lines run south of the
       transconductors and the IF lines leave north of the quad, so no RF line meets an IF line.
     - low
     - No crossing is drawn; the coupling that a crossing would add is held instead.
     - signoff/core.toml wiring (wiring_rf_if_coupling, at most 0.2 fF between any RF and IF node of the
       extracted core; it reads 0).
   * - D5
     - A 100 ns ramp with 2 pF DC blocks put 1.546 V across the quad at slow devices, -20 C and 3.45 V.
     - high
     - The documents name a ramp of at least 1 us, with at most 10 pF blocks.
     - startup (startup_vce; doc/failures/startup-ramp-vce.md).

Review of the bypassed degeneration
-----------------------------------

The MIM bypass across each degeneration unit, the base stoppers and the port bench were
reviewed by one reviewer who had no part in them, given the specification, the plan, the
changed cells, benches and configurations and the measured figures, by reading and hand
calculation with no simulation. Each finding below was then run where a run could settle it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Change
     - Covered by
   * - B1
     - benches/port_impedance.sp did not include the macro's file after the IF run became a
       subcircuit there, so every run stopped with an unknown subcircuit and the port rows were
       measured nowhere.
     - high
     - The deck includes cells/dowqcal.spice, as core_gain does.
     - port_impedance at every corner (rf_port_resistance, lo_port_resistance, out_port_resistance);
       `make crossings`.
   * - B2
     - At slow devices with fast passives the gain at an ideal tail is 5.80 dB against 8.22 dB at
       tt, 2.42 dB apart, where it was 1.94 dB before the bypass; the four corners pair slow HBTs with
       slow passives, and the bypass follows the passives.
     - high
     - None in this revision: every smaller bypass left the corners' spread above 1.5 dB and the
       crossing still 2.1 dB or more below tt (doc/gain-margin.md). Listed in doc/crossings.md and
       doc/gain-margin.md; conv_gain holds there.
     - `make crossings` (core_gain at slow_devices_fast_passives, 5 dB row met).
   * - B3
     - The band edge at the same crossing was estimated at 4.6 to 4.8 dB, and band_edge cannot run
       there, since its code table finds slow_cold's row by vdd and temperature.
     - medium
     - Run once outside CI with the crossing's own calibrated code (doc/crossings.md).
     - The crossing's band-edge run, recorded in crossings/findings.md.
   * - B4
     - The LO port's common-mode real part is about -14 ohm between 50 and 100 GHz, the quad being a
       follower into its emitter nodes, and the RF port's reads -11 ohm on the bench's ideal tails
       (-39 ohm before the stoppers); a low-loss common-mode termination with bond-wire inductance
       could oscillate.
     - medium
     - The port bench prints both common-mode figures (rf_port_common_resistance,
       lo_port_common_resistance, stretch rows); the datasheet asks for a resistive common-mode
       termination at both input ports. Damping the quad's emitter nodes is not done.
     - port_impedance at every corner (printed rows).
   * - B5
     - The isolation bench measured the LO from 60 ns, when the core's load drop was 258 mV of its
       final 403 mV at tt, so leak terms that follow the tail current read optimistic.
     - medium
     - The LO starts at 150 ns, where the drop is within 0.5 % of its final value.
     - isolation (lo_if_isolation, 20 fixed-seed samples).
   * - B6
     - The port rows printed half the differential real part and called it differential.
     - low
     - The deck takes twice v_p - v_n for the differential impedance.
     - port_impedance.

Fourth review
-------------

Runs on the drawn signal path found the inputs regenerative in common mode (DR21), and the
fourth revision of the plan was reviewed by one reviewer who had no part in it, given the
specification, the plan, the earlier findings and the as-built cells and logic, by reading and
hand calculation with no simulation. DR21 replaces B4, whose printed rows and datasheet
condition did not make the macro stable on an inductive common-mode path.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR21
     - On the whole macro at code 11 the RF port's common-mode real part was negative from about 7 to
       45 GHz and the LO port's from about 17 to over 150 GHz; with each LO pin to ground through 0.5 to
       2.2 nH behind its DC block a 20 fC kick started a sustained oscillation near 22 GHz, and the RF port
       on 3.9 nH a pin oscillated at 12.4 GHz. The benches' 50 ohm a pin hid it.
     - high
     - Common-mode damping on chip: 110 ohm from each LO pin and 1 kohm from each RF pin to centre
       nodes held to vss by 0.5 pF (bias), 4.5 ohm behind 4 pF from each tail to vss (tail_dac), and the
       degeneration bypass between the two sides instead of to the tails (mixer_core), so that it acts on
       the differential RF only (doc/failures/inputs-common-mode-regenerative.md).
     - port_impedance at every corner (rf_port_common_resistance, lo_port_common_resistance, at least
       0 ohm) and `make crossings`; `make cm-ringdown` at tt and slow_cold with 0.5 to 3.9 nH to ground
       on every input pin, idle and converting, before and after the fix (doc/common-mode-stability.md);
       the planted fault lo_damping_centre_open.
   * - DR22
     - The RF and LO common modes meet at the quad's emitters, so each port read with the other on
       25 ohm cannot show an array whose RF centre tap is an inductance and whose LO common mode is
       undefined; the quad passes the RF's common-mode base current into the LO bases with a current gain
       near one, so the two inputs form an active two-port.
     - high
     - port_impedance runs the whole macro at the calibrated code held from the code table (the DAC's
       own tails, the bias block and its wire loads) and reads the common-mode impedance matrix from two
       AC runs with both sources open; the damping of DR21 is sized to make that two-port passive.
     - port_impedance at every corner (common_mode_passivity, the least eigenvalue of the Hermitian part
       of the matrix from 1 to 300 GHz, at least 0 ohm) and at the five crossings (`make crossings`, whose
       corners carry their own rows of the code table); the planted fault lo_damping_centre_open, caught by
       common_mode_passivity.
   * - DR23
     - A 300 ohm common-mode shunt holds the LO port only to about 200 GHz, and 190 ohm would cost about
       1.1 dB of LO.
     - medium
     - The shunts were sized on the two-port instead: 55 ohm of common mode on the LO and 500 ohm on the
       RF hold it passive to 300 GHz at every corner and crossing. A 10 to 40 ohm series stopper in each
       LO pin was tried and added little once the shunts were in place, so none is drawn. The LO swing
       that the shunts take, and the RF they take, are paid back by the differential bypass of DR21.
     - convert, band_edge and isolation at every corner on the extracted core (conv_gain, band_edge_gain,
       gain_spread_margin_db, lo_if_isolation, hbt_vce); the model bench (gain_low_lo); port_impedance
       (rf_port_resistance, lo_port_resistance, at least 0 ohm).
