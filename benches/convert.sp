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

* macro and logic
xdut vdd vdd_lv 0 rf_p rf_n lo_p lo_n out_p out_n vref clk code4 code3 code2 code1 code0 en comp dowqcal
xlogic vdd_lv 0 clk rst_n comp code4 code3 code2 code1 code0 en sar_logic

.control
set filetype=binary
save time v(load_p) v(load_n) v(rf_source_p) v(rf_source_n)
+ vsupply#branch vlow#branch v(vdd) v(vdd_lv) v(en) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(out_p) v(out_n) v(xdut.if_p) v(xdut.if_n) v(xdut.xcore.qe_p) v(xdut.xcore.qe_n)
+ v(xdut.xcore.ep1) v(xdut.xcore.ep2) v(xdut.xcore.ep3) v(xdut.xcore.ep4)
+ v(xdut.xcore.en1) v(xdut.xcore.en2) v(xdut.xcore.en3) v(xdut.xcore.en4)
+ v(xdut.xbuffer.fe_p) v(xdut.xbuffer.fe_n) v(xdut.lo_bias) v(xdut.rf_bias)
+ v(xdut.xbias.stack_mid) v(xdut.xbias.stack_low) v(xdut.rep_c) v(xdut.xreplica.rep_e)
+ v(xdut.xreplica.rep_t)
tran 1p $&stop_time 0 50p
write bench.raw
.endc

.end
