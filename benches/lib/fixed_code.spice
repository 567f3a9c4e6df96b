* fixed code fixture

* Decks set ramp and enable_at. A deck that sets held_from_start to 1 holds code
* and enable at their final levels from the operating point on, for AC runs.

* the code that calibration picks at the typical corner
.param fixed_code=11 held_from_start=0
vcode4 code4_source 0 pwl(0 {held_from_start*vdd_lv*(floor(fixed_code/16)%2)} {ramp} {vdd_lv*(floor(fixed_code/16)%2)})
vcode3 code3_source 0 pwl(0 {held_from_start*vdd_lv*(floor(fixed_code/8)%2)} {ramp} {vdd_lv*(floor(fixed_code/8)%2)})
vcode2 code2_source 0 pwl(0 {held_from_start*vdd_lv*(floor(fixed_code/4)%2)} {ramp} {vdd_lv*(floor(fixed_code/4)%2)})
vcode1 code1_source 0 pwl(0 {held_from_start*vdd_lv*(floor(fixed_code/2)%2)} {ramp} {vdd_lv*(floor(fixed_code/2)%2)})
vcode0 code0_source 0 pwl(0 {held_from_start*vdd_lv*(fixed_code%2)} {ramp} {vdd_lv*(fixed_code%2)})
venable enable_source 0 pwl(0 {held_from_start*vdd_lv} {enable_at} {held_from_start*vdd_lv} {enable_at+100p} {vdd_lv})

* code and enable through kit buffers
xbuffer4 code4 code4_source vdd_lv 0 sg13g2_buf_2
xbuffer3 code3 code3_source vdd_lv 0 sg13g2_buf_2
xbuffer2 code2 code2_source vdd_lv 0 sg13g2_buf_2
xbuffer1 code1 code1_source vdd_lv 0 sg13g2_buf_2
xbuffer0 code0 code0_source vdd_lv 0 sg13g2_buf_2
xbuffer_enable en enable_source vdd_lv 0 sg13g2_buf_2

* comparator output load
ccomp comp 0 10f
