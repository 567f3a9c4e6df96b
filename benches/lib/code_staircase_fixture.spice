* macro stepping through every code

* Supplies ramp from 0 V, then the code counts from 0 to 31, one code every
* slot from first_slot on. Decks set en.
.param ramp=100n first_slot=200n slot=40n

.include benches/lib/ramped_supplies.spice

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

.include benches/lib/idle_ports.spice

.include benches/lib/if_load.spice

xdut vdd vdd_lv 0 rf_p rf_n lo_p lo_n out_p out_n vref clk code4 code3 code2 code1 code0 en comp dowqcal
