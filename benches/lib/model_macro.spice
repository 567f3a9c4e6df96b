* macro blocks for the model's parameters

* The macro's analog blocks wired as in cells/dowqcal.spice, with meters in
* the tails, the code and enable held by DC sources and vref ideal. Decks set
* bit0 to bit4 and enable (0 or 1) and add the RF and LO ports.

* supplies and reference
vsupply vdd 0 {vdd}
vlow vdd_lv 0 {vdd_lv}
vreference vref 0 1.2

* code and enable at the logic's rail
vcode4 code4 0 {bit4*vdd_lv}
vcode3 code3 0 {bit3*vdd_lv}
vcode2 code2 0 {bit2*vdd_lv}
vcode1 code1 0 {bit1*vdd_lv}
vcode0 code0 0 {bit0*vdd_lv}
venable en 0 {enable*vdd_lv}

* bias and signal path
xbias vdd rf_p rf_n lo_p lo_n rf_bias lo_bias vg_tail vg_dac 0 bias
xcore vdd if_p if_n rf_p rf_n lo_p lo_n core_tail_p core_tail_n 0 mixer_core
xbuffer vdd if_p if_n out_p out_n vg_tail 0 if_buffer
xrun if_p if_n 0 if_run
.include cells/dowqcal.spice

* tail current, metered from the core into the DAC
vmeter_p core_tail_p tail_p 0
vmeter_n core_tail_n tail_n 0
xdac tail_p tail_n tail_rep code4 code3 code2 code1 code0 en vg_dac vdd_lv 0 tail_dac

* trim sensing, the comparator's inputs read at DC
xreplica vdd rep_c rf_bias lo_bias tail_rep 0 replica
xsense vdd rep_c vref sense_p sense_n ref_p ref_n 0 sense
ccomparator_p sense_p 0 20f
ccomparator_n sense_n 0 20f

.include benches/lib/if_load.spice
