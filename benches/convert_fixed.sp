convert with no calibration, code held at the typical corner's

.include cells/dowqcal.spice

* The code that calibration picks at the typical corner
.param fixed_code=11
.param enable_at=110n

.param ramp=100n start=253n fine=257n
.param rf_dbm=-40 lo_dbm=-6 rf_on=1 lo_on=1
.include benches/lib/converter_fixture.spice

* A tighter tolerance: with the fixture's alone this run stopped at slow_hot
* on a clock edge 150 ns after en, and at tt it moves the gain by 0.002 dB.
.option reltol=1e-4

* code and enable through kit buffers
vcode4 code4_source 0 pwl(0 0 {ramp} {vdd_lv*(floor(fixed_code/16)%2)})
vcode3 code3_source 0 pwl(0 0 {ramp} {vdd_lv*(floor(fixed_code/8)%2)})
vcode2 code2_source 0 pwl(0 0 {ramp} {vdd_lv*(floor(fixed_code/4)%2)})
vcode1 code1_source 0 pwl(0 0 {ramp} {vdd_lv*(floor(fixed_code/2)%2)})
vcode0 code0_source 0 pwl(0 0 {ramp} {vdd_lv*(fixed_code%2)})
venable enable_source 0 pwl(0 0 {enable_at} 0 {enable_at+100p} {vdd_lv})
xbuffer4 code4 code4_source vdd_lv 0 sg13g2_buf_2
xbuffer3 code3 code3_source vdd_lv 0 sg13g2_buf_2
xbuffer2 code2 code2_source vdd_lv 0 sg13g2_buf_2
xbuffer1 code1 code1_source vdd_lv 0 sg13g2_buf_2
xbuffer0 code0 code0_source vdd_lv 0 sg13g2_buf_2
xbuffer_enable en enable_source vdd_lv 0 sg13g2_buf_2

xdut vdd vdd_lv 0 rf_p rf_n lo_p lo_n out_p out_n vref clk code4 code3 code2 code1 code0 en comp dowqcal

* comparator output load
ccomp comp 0 10f

.control
set filetype=binary
save time v(load_p) v(load_n) v(rf_source_p) v(rf_source_n) v(en)
* The stop time repeats the fixture's window, 3 ns after fine.
tran 1p 260n 0 50p
write bench.raw
.endc

.end
