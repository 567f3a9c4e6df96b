signal path gain at the trimmed tail, stage by stage

.include benches/lib/core_fixture.spice
.include benches/lib/if_load.spice
.include cells/dowqcal.spice

* the IF run to the followers, as in the macro
xrun if_p if_n 0 if_run

* RF and LO on 50 ohm a side behind DC blocks
.param rf_dbm=-40 lo_dbm=-6 start=2n fine=6n
.param rf_emf={sqrt(8*100*1e-3*10**(rf_dbm/10))/2}
.param lo_emf={sqrt(8*100*1e-3*10**(lo_dbm/10))/2}
.csparam stop_time={fine+3n}
.include benches/lib/driven_ports.spice

* Gear integration, as in the converter benches; the trapezoidal rule stopped
* at slow_hot where the LO starts.
.option method=gear reltol=1e-4

* fine step from fine on, a medium one from the tones' start, as in the converter fixture
vstep step 0 pwl(0 0 2p 0 r=0 td={fine})
rstep step 0 1meg
vstep_tones step_tones 0 pwl(0 0 5p 0 r=0 td={start})
rstep_tones step_tones 0 1meg

.control
let tail_ma = 1e3 * current
echo "tail_ma = $&tail_ma"
set filetype=binary
save time v(load_p) v(load_n) v(rf_source_p) v(rf_source_n) v(rf_p) v(rf_n) v(if_p) v(if_n) v(vdd)
tran 1p $&stop_time 0 50p
write bench.raw
.endc

.end
