start-up of the macro with the logic in reset

.include cells/dowqcal.spice
.include benches/lib/sar_logic.spice

* ramp and DC blocks
* A 1 us ramp with blocks of 10 pF is the start-up that the datasheet names.
* The run goes on for ten time constants of a block behind its 2 k base feed
* after the ramp, so the bases reach their bias before it stops.
.param ramp=1u block=10p period=10n
.csparam stop_time={ramp + 10*2k*block + 100n}

.option method=gear reltol=1e-4

* supplies, ramped from 0 V together
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vlow vdd_lv 0 pwl(0 0 {ramp} {vdd_lv})
vreference reference_source 0 pwl(0 0 {ramp} 1.2)
rreference reference_source vref 100

* clock from power-up
vclock clock_source 0 pulse(0 {vdd_lv} {period/2} 50p 50p {period/2-50p} {period})
rclock clock_source clock_in 50
xclock_buffer clk clock_in vdd_lv 0 sg13g2_buf_4

* reset held low
vreset reset_source 0 0
rreset reset_source rst_n 50

* idle RF and LO, 50 ohm a side behind the DC blocks
rrf_p rf_feed_p 0 50
rrf_n rf_feed_n 0 50
rlo_p lo_feed_p 0 50
rlo_n lo_feed_n 0 50
crf_p rf_feed_p rf_p {block}
crf_n rf_feed_n rf_n {block}
clo_p lo_feed_p lo_p {block}
clo_n lo_feed_n lo_n {block}

.include benches/lib/if_load.spice

* macro and logic
xdut vdd vdd_lv 0 rf_p rf_n lo_p lo_n out_p out_n vref clk code4 code3 code2 code1 code0 en comp dowqcal
xlogic vdd_lv 0 clk rst_n comp code4 code3 code2 code1 code0 en sar_logic

.control
set filetype=binary
save time v(vdd) v(vdd_lv) v(en) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(rf_p) v(rf_n) v(lo_p) v(lo_n) v(out_p) v(out_n)
+ v(xdut.if_p) v(xdut.if_n) v(xdut.xcore.qe_p) v(xdut.xcore.qe_n)
+ v(xdut.xcore.ep1) v(xdut.xcore.ep2) v(xdut.xcore.ep3) v(xdut.xcore.ep4)
+ v(xdut.xcore.en1) v(xdut.xcore.en2) v(xdut.xcore.en3) v(xdut.xcore.en4)
+ v(xdut.xbuffer.fe_p) v(xdut.xbuffer.fe_n) v(xdut.lo_bias) v(xdut.rf_bias)
+ v(xdut.xbias.stack_mid) v(xdut.xbias.stack_low) v(xdut.rep_c) v(xdut.xreplica.rep_e)
+ v(xdut.xreplica.rep_t)
tran 1p $&stop_time 0 1n
write bench.raw
.endc

.end
