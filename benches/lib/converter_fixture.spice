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

.include benches/lib/ramped_supplies.spice

* clock
vclock clock_source 0 pulse(0 {vdd_lv} {period/2} 50p 50p {period/2-50p} {period})
rclock clock_source clock_in 50
xclock_buffer clk clock_in vdd_lv 0 sg13g2_buf_4

.include benches/lib/driven_ports.spice
.include benches/lib/if_load.spice

* fine step over the last nanoseconds
* A breakpoint every 2 ps holds the step near 0.5 ps where the spectrum is taken,
* while the ramp and the search keep the coarse maximum step. One every 5 ps
* from the start of the tones on keeps the 50 ps step off the LO's 33 ps
* period, which stopped ngspice with a time step too small in the LO bias diode
* on trial cores with a bypassed degeneration.
vstep step 0 pwl(0 0 2p 0 r=0 td={fine})
rstep step 0 1meg
vstep_tones step_tones 0 pwl(0 0 5p 0 r=0 td={start})
rstep_tones step_tones 0 1meg
