* macro stepping through every code

* Supplies ramp from 0 V, then the code counts from 0 to 31, one code every
* slot from first_slot on. Decks set en.
.param ramp=100n first_slot=200n slot=40n

* supplies and reference
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vlow vdd_lv 0 pwl(0 0 {ramp} {vdd_lv})
vreference reference_source 0 pwl(0 0 {ramp} 1.2)
rreference reference_source vref 100

* code bits through kit buffers, each a square wave of twice its weight
vcode0 code0_source 0 pulse(0 {vdd_lv} {first_slot+slot} 100p 100p {slot-100p} {2*slot})
vcode1 code1_source 0 pulse(0 {vdd_lv} {first_slot+2*slot} 100p 100p {2*slot-100p} {4*slot})
vcode2 code2_source 0 pulse(0 {vdd_lv} {first_slot+4*slot} 100p 100p {4*slot-100p} {8*slot})
vcode3 code3_source 0 pulse(0 {vdd_lv} {first_slot+8*slot} 100p 100p {8*slot-100p} {16*slot})
vcode4 code4_source 0 pulse(0 {vdd_lv} {first_slot+16*slot} 100p 100p {16*slot-100p} {32*slot})
xbuffer4 code4 code4_source vdd_lv 0 sg13g2_buf_2
xbuffer3 code3 code3_source vdd_lv 0 sg13g2_buf_2
xbuffer2 code2 code2_source vdd_lv 0 sg13g2_buf_2
xbuffer1 code1 code1_source vdd_lv 0 sg13g2_buf_2
xbuffer0 code0 code0_source vdd_lv 0 sg13g2_buf_2

* comparator clock held low, its output lightly loaded
vclock clk 0 0
ccomp comp 0 10f

* bases held by their DC blocks and 50 ohm sources
rrf_p rf_p rf_feed_p 50
rrf_n rf_n rf_feed_n 50
rlo_p lo_p lo_feed_p 50
rlo_n lo_n lo_feed_n 50
crf_p rf_feed_p 0 2p
crf_n rf_feed_n 0 2p
clo_p lo_feed_p 0 2p
clo_n lo_feed_n 0 2p

* IF load behind DC blocks
cout_p out_p load_p 10p
cout_n out_n load_n 10p
rload load_p load_n 100
rbleed_p load_p 0 1meg
rbleed_n load_n 0 1meg

xdut vdd vdd_lv 0 rf_p rf_n lo_p lo_n out_p out_n vref clk code4 code3 code2 code1 code0 en comp dowqcal
