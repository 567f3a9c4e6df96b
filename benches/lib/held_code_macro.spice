* macro on DC supplies at the calibrated code

* The whole macro on DC supplies with the code that calibration picks at the
* corner, from the code table, and en held high from the operating point on,
* the clock held low through the kit buffer. Decks that run AC or short
* transients from the operating point include this file ahead of their own
* control block, since the code table resets the circuit.
.include benches/lib/calibrated_code.spice
.include benches/lib/fixed_code.spice

* code and enable held from the operating point on
* After the fixture, since the last .param of a name wins.
.param ramp=1n enable_at=1n held_from_start=1

* DC supplies and reference, clock held low
vsupply vdd 0 {vdd}
vlow vdd_lv 0 {vdd_lv}
vreference reference_source 0 1.2
rreference reference_source vref 100
vclock clock_in 0 0
xclock_buffer clk clock_in vdd_lv 0 sg13g2_buf_4

xdut vdd vdd_lv 0 rf_p rf_n lo_p lo_n out_p out_n vref clk code4 code3 code2 code1 code0 en comp dowqcal
