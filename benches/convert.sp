convert 42 GHz RF against a 30 GHz LO after calibration

.include cells/dowqcal.spice
.include benches/lib/sar_logic.spice

.param ramp=100n start=703n fine=707n
.param rf_dbm=-40 lo_dbm=-6 rf_on=1 lo_on=1
.include benches/lib/converter_fixture.spice

* reset, released once the supplies and the input DC blocks have settled
.param release=202n
vreset reset_source 0 pwl(0 0 {release} 0 {release+100p} {vdd_lv})
rreset reset_source rst_n 50

.include benches/lib/hbt_nodes.spice

* macro and logic
xdut vdd vdd_lv 0 rf_p rf_n lo_p lo_n out_p out_n vref clk code4 code3 code2 code1 code0 en comp dowqcal
xlogic vdd_lv 0 clk rst_n comp code4 code3 code2 code1 code0 en sar_logic

.control
set filetype=binary
save time v(load_p) v(load_n) v(rf_source_p) v(rf_source_n)
+ vsupply#branch vlow#branch v(vdd) v(vdd_lv) v(en) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(out_p) v(out_n)
tran 1p $&stop_time 0 50p
write bench.raw
.endc

.end
