* dowqcal macro

.subckt dowqcal vdd vdd_lv vss rf_p rf_n lo_p lo_n out_p out_n vref clk
+ code4 code3 code2 code1 code0 en comp

* bias
xbias vdd rf_p rf_n lo_p lo_n rf_bias lo_bias vg_tail vg_dac vss bias

* signal path
xcore vdd if_p if_n rf_p rf_n lo_p lo_n tail_p tail_n vss mixer_core
xbuffer vdd if_p if_n out_p out_n vg_tail vss if_buffer

* tail current
xdac tail_p tail_n tail_rep code4 code3 code2 code1 code0 en vg_dac vdd_lv vss tail_dac

* trim sensing
xreplica vdd rep_c rf_bias lo_bias tail_rep vss replica
xsense vdd rep_c vref sense_p sense_n ref_p ref_n vss sense
xcomparator vdd_lv vss clk sense_p sense_n ref_p ref_n comp comparator

* estimated wire loads
* the IF run from the drawn core to the drawn buffer, which the top cell will draw
xrun if_p if_n vss if_run

.ends dowqcal

* IF run
* Each run is a 0.35 um line from the buffer's input on its east edge to the west
* end of the core's IF bar, with the buffer's origin at (-10.0, 37.825) in the
* core's coordinates (doc/layout.md). The signal-path benches instantiate this
* subcircuit too, so that the estimate lives here alone.
.subckt if_run if_p if_n vss
* 2.0 um of Metal2 to the if_p bar at x -8.0, 0.076 fF per um and the line's end
cw_if_run_p if_p vss 0.2f
* 4.8 um of Metal3 to the if_n bar at x -5.2, 0.067 fF per um, its via from Metal2
* and its crossing of the core's if_p tap
cw_if_run_n if_n vss 0.4f
.ends if_run
