LO to IF isolation at 30 GHz, code held at the typical corner's

.include cells/dowqcal.spice

* code held, no search
* Each mismatch sample holds the code that calibration picks at the typical
* corner instead of searching for its own, so that a sample simulates 157 ns and
* not 710 ns. A sample whose own search would end one code away carries 4 %
* more or less tail current than this one. The tones start at 150 ns, once the
* DAC's gate reference has brought the core's load drop to within 0.5 % of its
* final 403 mV at tt; at 66 ns it was still 258 mV.
.param ramp=20n enable_at=30n start=150n fine=154n
.param rf_dbm=-40 lo_dbm=-6 rf_on=0 lo_on=1
.include benches/lib/converter_fixture.spice
.include benches/lib/fixed_code.spice

xdut vdd vdd_lv 0 rf_p rf_n lo_p lo_n out_p out_n vref clk code4 code3 code2 code1 code0 en comp dowqcal

.control
set filetype=binary
save time v(load_p) v(load_n) v(lo_source_p) v(lo_source_n) v(en)
tran 1p $&stop_time 0 50p
write bench.raw
.endc

.end
