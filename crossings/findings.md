## Findings

The benches that hold mixer_core ran on the drawing of commit 2e83b5a, core_gain with the sources of the commit that follows it. The DAC, comparator and trim benches (dac_compliance, dac_settle, comparator_trip, comparator_kickback, comparator_decision and trim_offset) ran on commit 3598156, whose cells they hold are the same in 2e83b5a, and `--only` took their results over.

The comparator misses its trip error at fast devices, 85 C and vdd_lv 1.08 V, where the sense common mode is highest (1.09 V, which needs vdd at 3.45 V): 5.84 mV at fast_hot_low and 8.0 mV at fast_devices_slow_passives, the edge of the bench's search. At 0.98 V of common mode the same crossing reads -0.13 mV. The sense input pair leaves saturation there. The case is kept as the row comparator_trip_hot_fast of signoff/dowqcal.toml and stands in signoff/pending; doc/failures/comparator-hot-fast-crossing.md gives the cause and the attempts.

core_gain first stopped at fast_devices_slow_passives with a time step too small in the bias block's LO diode 2 ns into the run, where the RF and LO sources started at full amplitude; convert_fixed stopped the same way at slow_hot in CI. The sources now rise with a 100 ps envelope (benches/lib/driven_ports.spice), and core_gain was rerun at every crossing with `--only core_gain`.

The hbt_vce row holds at slow_hot with the DAC unit a fifth high (1.33 V against 1.5 V), so the follower and quad keep their V_CE through the whole search as DR6 asked.
