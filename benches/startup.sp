start-up of the macro with the logic in reset

.include cells/dowqcal.spice
.include benches/lib/sar_logic.spice
.include benches/lib/ramped_supplies.spice
.include benches/lib/idle_ports.spice
.include benches/lib/if_load.spice
.include benches/lib/hbt_nodes.spice

* ramp and DC blocks
* A 1 us ramp with blocks of 10 pF is the start-up that the datasheet names.
* The run goes on for ten time constants of a block behind its 2 k base feed
* after the ramp, so the bases reach their bias before it stops. After the
* port network, since the last .param of a name wins.
.param ramp=1u block=10p period=10n
.csparam stop_time={ramp + 10*2k*block + 100n}

.option method=gear reltol=1e-4

* clock from power-up
vclock clock_source 0 pulse(0 {vdd_lv} {period/2} 50p 50p {period/2-50p} {period})
rclock clock_source clock_in 50
xclock_buffer clk clock_in vdd_lv 0 sg13g2_buf_4

* reset held low
vreset reset_source 0 0
rreset reset_source rst_n 50

* macro and logic
xdut vdd vdd_lv 0 rf_p rf_n lo_p lo_n out_p out_n vref clk code4 code3 code2 code1 code0 en comp dowqcal
xlogic vdd_lv 0 clk rst_n comp code4 code3 code2 code1 code0 en sar_logic

.control
set filetype=binary
save time v(vdd) v(vdd_lv) v(en) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(rf_p) v(rf_n) v(lo_p) v(lo_n) v(out_p) v(out_n)
tran 1p $&stop_time 0 1n
write bench.raw
.endc

.end
