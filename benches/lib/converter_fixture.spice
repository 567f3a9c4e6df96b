* converter bench fixture

* Decks set ramp, start, fine, rf_dbm, lo_dbm, rf_on and lo_on.
.param period=10n

* run window
* The spectrum is taken over the last nanosecond of a run that stops 3 ns after fine.
.csparam stop_time={fine+3n}

* Gear integration and a tighter tolerance: the trapezoidal rule, and gear with
* the default tolerance on the extracted core, stopped at slow_hot where the LO
* starts. Gear moved the typical gain by only 0.03 dB.
.option method=gear reltol=1e-4
.param rf_emf={rf_on*sqrt(8*100*1e-3*10**(rf_dbm/10))/2}
.param lo_emf={lo_on*sqrt(8*100*1e-3*10**(lo_dbm/10))/2}

* supplies, ramped from 0 V
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vlow vdd_lv 0 pwl(0 0 {ramp} {vdd_lv})
vreference reference_source 0 pwl(0 0 {ramp} 1.2)
rreference reference_source vref 100

* clock
vclock clock_source 0 pulse(0 {vdd_lv} {period/2} 50p 50p {period/2-50p} {period})
rclock clock_source clock_in 50
xclock_buffer clk clock_in vdd_lv 0 sg13g2_buf_4

* RF and LO, 50 ohm a side in antiphase, idle until start
vrf_p rf_source_p 0 dc 0 sin(0 {rf_emf} 42g {start})
vrf_n rf_source_n 0 dc 0 sin(0 {-rf_emf} 42g {start})
vlo_p lo_source_p 0 dc 0 sin(0 {lo_emf} 30g {start})
vlo_n lo_source_n 0 dc 0 sin(0 {-lo_emf} 30g {start})
rrf_p rf_source_p rf_feed_p 50
rrf_n rf_source_n rf_feed_n 50
rlo_p lo_source_p lo_feed_p 50
rlo_n lo_source_n lo_feed_n 50

* input DC blocks
crf_p rf_feed_p rf_p 2p
crf_n rf_feed_n rf_n 2p
clo_p lo_feed_p lo_p 2p
clo_n lo_feed_n lo_n 2p

.include benches/lib/if_load.spice

* fine step over the last nanoseconds
* A breakpoint every 2 ps holds the step near 0.5 ps where the spectrum is taken,
* while the ramp and the search keep the coarse maximum step.
vstep step 0 pwl(0 0 2p 0 r=0 td={fine})
rstep step 0 1meg
