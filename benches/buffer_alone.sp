IF buffer output impedance at 12 GHz, the buffer alone

* The buffer at the corner's supply, its tails on the bias block's follower
* reference written out in the deck, its inputs at the core's DC level, vdd
* less the 400 mV load drop, through 100 ohm a side.
vsupply vdd 0 {vdd}
xbuffer vdd if_p if_n out_p out_n vg_tail 0 if_buffer
.include benches/lib/tail_reference.spice

* inputs at their DC level
vinput input_dc 0 {vdd - 0.4}
rinput_p input_dc if_p 100
rinput_n input_dc if_n 100

* test current into the outputs, no load
iprobe_p 0 out_p dc 0 ac 0.5
iprobe_n 0 out_n dc 0 ac -0.5

.control
set num_threads=1
op
* the follower keeps its name in the extracted buffer, the tail fingers do not
let follower_ma = -1e3 * @q.xbuffer.xqf_p.qnpn13g2[ie]
echo "follower_ma = $&follower_ma"
let out_v = v(out_p)
echo "out_v = $&out_v"

* output impedance of one side
ac lin 1 12g 12g
let rout_ohm = abs(v(out_p) - v(out_n))
echo "rout_ohm = $&rout_ohm"
.endc

.end
