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
* Each run is a 0.35 um line from the west end of the core's IF bar north along
* the loads to the buffer's input on its east edge, with the buffer's origin at
* (-10.0, 70.0) in the core's coordinates (doc/layout.md), where the buffer
* clears the RF stoppers at the core's south-west and every core shape by 1 um.
* The signal-path benches instantiate this subcircuit too, so that the estimate
* lives here alone.
.subckt if_run if_p if_n vss
* 2 um west and 32 um north of Metal2 from the if_p bar at x -8.0, 0.076 fF per um
cw_if_run_p if_p vss 2.6f
* 4.8 um of Metal3 from the if_n bar at x -5.2, then 32 um north, 0.067 fF per um
cw_if_run_n if_n vss 2.5f
* the two runs side by side, 1.5 um apart over 32 um
cw_if_run_pn if_p if_n 0.5f
.ends if_run
