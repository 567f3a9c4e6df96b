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
* the IF run from the drawn core to the followers
cw_if_run_p if_p vss 8f
cw_if_run_n if_n vss 8f

.ends dowqcal
