port impedance of the macro at its calibrated code

* The whole macro on DC supplies, the DAC's own tails at the code that
* calibration picks at the corner, held from the code table with en high, and
* the clock stopped. Each differential port is read alone with a test current,
* without its own source or load, while the other ports sit on theirs; a
* positive real part from 1 to 300 GHz means that no termination of that mode
* can make the port oscillate. The RF and LO common modes meet at the quad's
* emitters, so they are read as one two-port from two runs with both sources
* open, and the two-port must be passive: common_passivity_min_ohm is the least
* eigenvalue of the Hermitian part of its impedance matrix, which is at least 0
* exactly when Re Z11, Re Z22 and 4 Re Z11 Re Z22 less the squared magnitude of
* Z12 + Z21* are.
.include cells/dowqcal.spice
.include benches/lib/held_code_macro.spice
.include benches/lib/ac_ports.spice
.include benches/lib/if_load.spice

* test currents
irf_p 0 rf_p dc 0 ac 0
irf_n 0 rf_n dc 0 ac 0
ilo_p 0 lo_p dc 0 ac 0
ilo_n 0 lo_n dc 0 ac 0
iout_p 0 out_p dc 0 ac 0
iout_n 0 out_n dc 0 ac 0

.control
* A common-mode run drives 0.5 A into each pin of a port, so the port's
* common-mode impedance, both pins against ground, is (v_p + v_n) / 2. A
* differential run drives 0.5 A into one pin and out of the other, so the
* impedance is twice v_p - v_n.

* operating point and the code it holds
op
let tail_v = v(xdut.tail_p)
echo "tail_v = $&tail_v"
let half = v(vdd_lv) / 2
let code_nodes = 16 * (v(code4) gt half) + 8 * (v(code3) gt half) + 4 * (v(code2) gt half) + 2 * (v(code1) gt half) + (v(code0) gt half)
echo "code_nodes = $&code_nodes"

* RF common mode, both sources open
alter rrf_p = 1e12
alter rrf_n = 1e12
alter rlo_p = 1e12
alter rlo_n = 1e12
alter @irf_p[acmag] = 0.5
alter @irf_n[acmag] = 0.5
ac dec 50 1g 300g
let z11 = (v(rf_p) + v(rf_n)) / 2
let z21 = (v(lo_p) + v(lo_n)) / 2
let resistance = real(z11)
meas ac rf_common_min_ohm min resistance
meas ac rf_common_min_at_hz min_at resistance
alter @irf_p[acmag] = 0
alter @irf_n[acmag] = 0

* LO common mode, both sources open
* The two-port comes from this run and the first, which must be the deck's
* first AC run: a vector of another plot is reached by the plot's name, and a
* missing z11 in ac1 stops the run with an error.
alter @ilo_p[acmag] = 0.5
alter @ilo_n[acmag] = 0.5
ac dec 50 1g 300g
let z12 = (v(rf_p) + v(rf_n)) / 2
let z22 = (v(lo_p) + v(lo_n)) / 2
let resistance = real(z22)
meas ac lo_common_min_ohm min resistance
meas ac lo_common_min_at_hz min_at resistance
alter @ilo_p[acmag] = 0
alter @ilo_n[acmag] = 0

* common-mode two-port
let r11 = real(ac1.z11)
let r22 = real(z22)
let coupling = (z12 + conj(ac1.z21)) / 2
let spread = (r11 - r22) / 2
let least = (r11 + r22) / 2 - sqrt(spread * spread + real(coupling * conj(coupling)))
meas ac common_passivity_min_ohm min least
meas ac common_passivity_min_at_hz min_at least
alter rrf_p = 50
alter rrf_n = 50
alter rlo_p = 50
alter rlo_n = 50

* RF port, differential, without its source
alter rrf_p = 1e12
alter rrf_n = 1e12
alter @irf_p[acmag] = 0.5
alter @irf_n[acmag] = -0.5
ac dec 50 1g 300g
let resistance = 2 * real(v(rf_p) - v(rf_n))
meas ac rf_rin_min_ohm min resistance
alter @irf_p[acmag] = 0
alter @irf_n[acmag] = 0
alter rrf_p = 50
alter rrf_n = 50

* LO port, differential, without its source
alter rlo_p = 1e12
alter rlo_n = 1e12
alter @ilo_p[acmag] = 0.5
alter @ilo_n[acmag] = -0.5
ac dec 50 1g 300g
let resistance = 2 * real(v(lo_p) - v(lo_n))
meas ac lo_rin_min_ohm min resistance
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
