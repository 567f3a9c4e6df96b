port impedance over frequency with the trimmed tail

* Core, buffer and bias on the ideal tail trimmed to 400 mV, as core_gain runs
* them. Each port is read alone, with a test current and without its own source
* or load, while the other ports sit on theirs. A differential real part that
* stays positive from 1 to 300 GHz means the port is passive in the mode that
* its 100 ohm differential source or load drives, so no such termination can
* make the macro oscillate; the bypassed degeneration makes the RF bases
* regenerative. The common-mode real parts are printed: the quad is a follower
* into its emitter nodes' capacitance for the LO's common mode, and the ideal
* tails leave the transconductors' emitters free for the RF's, so both read
* negative, and each port needs a resistive common-mode termination.
.include cells/dowqcal.spice
.include benches/lib/core_fixture.spice
.include benches/lib/if_load.spice

* the IF run to the followers, as in the macro
xrun if_p if_n 0 if_run

* ports on 50 ohm and DC blocks
rrf_p rf_p rf_feed_p 50
rrf_n rf_n rf_feed_n 50
rlo_p lo_p lo_feed_p 50
rlo_n lo_n lo_feed_n 50
crf_p rf_feed_p 0 2p
crf_n rf_feed_n 0 2p
clo_p lo_feed_p 0 2p
clo_n lo_feed_n 0 2p

* test currents
irf_p 0 rf_p dc 0 ac 0
irf_n 0 rf_n dc 0 ac 0
ilo_p 0 lo_p dc 0 ac 0
ilo_n 0 lo_n dc 0 ac 0
iout_p 0 out_p dc 0 ac 0
iout_n 0 out_n dc 0 ac 0

.control
* Each port is driven with 0.5 A into one pin and out of the other, so its
* differential impedance is twice v_p - v_n; then with 0.5 A into each pin, so
* its common-mode impedance, both pins against ground, is (v_p + v_n) / 2.

* RF port without its source
alter rrf_p = 1e12
alter rrf_n = 1e12
alter @irf_p[acmag] = 0.5
alter @irf_n[acmag] = -0.5
ac dec 50 1g 300g
let resistance = 2 * real(v(rf_p) - v(rf_n))
meas ac rf_rin_min_ohm min resistance
alter @irf_n[acmag] = 0.5
ac dec 50 1g 300g
let resistance = real(v(rf_p) + v(rf_n)) / 2
meas ac rf_common_min_ohm min resistance
alter @irf_p[acmag] = 0
alter @irf_n[acmag] = 0
alter rrf_p = 50
alter rrf_n = 50

* LO port without its source
alter rlo_p = 1e12
alter rlo_n = 1e12
alter @ilo_p[acmag] = 0.5
alter @ilo_n[acmag] = -0.5
ac dec 50 1g 300g
let resistance = 2 * real(v(lo_p) - v(lo_n))
meas ac lo_rin_min_ohm min resistance
alter @ilo_n[acmag] = 0.5
ac dec 50 1g 300g
let resistance = real(v(lo_p) + v(lo_n)) / 2
meas ac lo_common_min_ohm min resistance
alter @ilo_p[acmag] = 0
alter @ilo_n[acmag] = 0
alter rlo_p = 50
alter rlo_n = 50

* IF outputs without their load
alter rload = 1e12
alter @iout_p[acmag] = 0.5
alter @iout_n[acmag] = -0.5
ac dec 50 1g 300g
let resistance = 2 * real(v(out_p) - v(out_n))
meas ac out_rout_min_ohm min resistance
alter @iout_n[acmag] = 0.5
ac dec 50 1g 300g
let resistance = real(v(out_p) + v(out_n)) / 2
meas ac out_common_min_ohm min resistance

.endc

.end
