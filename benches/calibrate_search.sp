calibration search with the logic in the loop

.include cells/dowqcal.spice
.include benches/lib/sar_logic.spice

.param ramp=100n start=1 fine=1
.param rf_dbm=-40 lo_dbm=-6 rf_on=0 lo_on=0
.include benches/lib/converter_fixture.spice

* reset, released once the supplies and the input DC blocks have settled
.param release=202n
vreset reset_source 0 pwl(0 0 {release} 0 {release+100p} {vdd_lv})
rreset reset_source rst_n 50

* macro and logic
xdut vdd vdd_lv 0 rf_p rf_n lo_p lo_n out_p out_n vref clk code4 code3 code2 code1 code0 en comp dowqcal
xlogic vdd_lv 0 clk rst_n comp code4 code3 code2 code1 code0 en sar_logic

.control
save time v(clk) v(rst_n) v(en) v(xlogic.en_logic) v(code4) v(code3) v(code2) v(code1) v(code0) v(vdd_lv)
tran 1p 630n 0 50p
let half = v(vdd_lv)[length(v(vdd_lv))-1]/2
meas tran release_time when v(rst_n)=half rise=1
meas tran first_edge when v(clk)=half rise=1 td=release_time
meas tran done_time when v(xlogic.en_logic)=half rise=1
let cycles = floor((done_time - first_edge)/10n) + 1
let bits = (16*(v(code4) gt half) + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half))
let code = bits[length(bits)-1]
echo "cycles = $&cycles"
echo "code = $&code"
.endc

.end
