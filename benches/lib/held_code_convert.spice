* conversion at a held code

* The whole macro with no search: the code of fixed_code.spice from the ramp on,
* en raised at enable_at, then RF and LO from start. Decks include the macro,
* may set rf_hz and lo_hz after this file, and may change fixed_code.
.param enable_at=110n
.param ramp=100n start=253n fine=257n
.param rf_dbm=-40 lo_dbm=-6 rf_on=1 lo_on=1
.include benches/lib/converter_fixture.spice
.include benches/lib/fixed_code.spice

xdut vdd vdd_lv 0 rf_p rf_n lo_p lo_n out_p out_n vref clk code4 code3 code2 code1 code0 en comp dowqcal

.control
set filetype=binary
save time v(load_p) v(load_n) v(rf_source_p) v(rf_source_n) v(en)
+ v(vdd_lv) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 1p $&stop_time 0 50p
write bench.raw
.endc
