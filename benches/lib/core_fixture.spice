* core and buffer fixture

* The core, the buffer and the bias block at the corner's supply, and an ideal
* tail on each side whose current the control block below trims until the load
* drop is 400 mV. Decks add the RF and LO ports; their own control block runs
* after this one.
vsupply vdd 0 {vdd}
xbias vdd rf_p rf_n lo_p lo_n rf_bias lo_bias vg_tail vg_dac 0 bias
xcore vdd if_p if_n rf_p rf_n lo_p lo_n tail_p tail_n 0 mixer_core
xbuffer vdd if_p if_n out_p out_n vg_tail 0 if_buffer
itail_p tail_p 0 4m
itail_n tail_n 0 4m

* DAC gate load
cdac_gate vg_dac 0 100p

.control
* trim the tail to 400 mV of load drop
let current = 8m
let pass = 0
while pass < 4
  let half = current / 2
  alter itail_p dc = $&half
  alter itail_n dc = $&half
  op
  let drop = v(vdd) - (v(if_p) + v(if_n)) / 2
  let current = current * 0.4 / drop
  let pass = pass + 1
  setplot const
end
.endc
