sar cosim demo

.include ../../benches/lib/sar_logic.spice

.param target=11.4
.param period=10n
.param release=400n

* supplies
vlow vdd_lv 0 {vdd_lv}

* clock and reset through 50 ohm
vclock clock_source 0 pulse(0 {vdd_lv} {period/2} 100p 100p {period/2-100p} {period})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {release} 0 {release+100p} {vdd_lv})
rreset reset_source rst_n 50

* logic under test
xlogic vdd_lv 0 clk rst_n comp code4 code3 code2 code1 code0 en sar_logic

* stand-in DAC switch gates
cload_code4 code4 0 20f
cload_code3 code3 0 20f
cload_code2 code2 0 20f
cload_code1 code1 0 20f
cload_code0 code0 0 20f
cload_en en 0 20f

* stand-in replica and comparator
* The replica drop is the code itself in LSB, settling with 2 ns, and the
* comparator goes high while it is below the target.
blevel level_source 0 v=(16*v(code4)+8*v(code3)+4*v(code2)+2*v(code1)+v(code0))/{vdd_lv}
rlevel level_source level 2k
clevel level 0 1p
bcompare compare_source 0 v={vdd_lv/2}*(1+tanh(50*({target}-v(level))))
rcompare compare_source comp 1k

.tran 100p 1000n

* cycles from reset release to done
.meas tran first_edge when v(clk)={vdd_lv/2} rise=1 td={release}
.meas tran done_time when v(en)={vdd_lv/2} rise=1
.meas tran cycles param='floor((done_time-first_edge)/period)+1'

* code after done
.meas tran code_at_done find par('floor((16*v(code4)+8*v(code3)+4*v(code2)+2*v(code1)+v(code0))/vdd_lv+0.5)') at=805n
.meas tran code find par('floor((16*v(code4)+8*v(code3)+4*v(code2)+2*v(code1)+v(code0))/vdd_lv+0.5)') at=990n

* error against the largest code below the target
.meas tran code_error param='code-ceil(target)+1'

.end
