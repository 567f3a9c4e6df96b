* core and buffer fixture

* The core, the buffer and the bias block at the corner's supply, on a tail
* trimmed to 400 mV of load drop. Decks add the RF and LO ports.
vsupply vdd 0 {vdd}
xbias vdd rf_p rf_n lo_p lo_n rf_bias lo_bias vg_tail vg_dac 0 bias
xcore vdd if_p if_n rf_p rf_n lo_p lo_n tail_p tail_n 0 mixer_core
xbuffer vdd if_p if_n out_p out_n vg_tail 0 if_buffer

* DAC gate load
cdac_gate vg_dac 0 100p

.include benches/lib/tail_trim.spice
