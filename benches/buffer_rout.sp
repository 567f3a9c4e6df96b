IF buffer output resistance at 12 GHz with the trimmed core behind it

.include benches/lib/core_fixture.spice
.include benches/lib/idle_ports.spice

* test current into the outputs, no load
iprobe_p 0 out_p dc 0 ac 0.5
iprobe_n 0 out_n dc 0 ac -0.5

.control
op
* the follower keeps its name in the extracted buffer, the tail fingers do not
let follower_ma = -1e3 * @q.xbuffer.xqf_p.qnpn13g2[ie]
echo "follower_ma = $&follower_ma"

* output impedance of one side
ac lin 1 12g 12g
let magnitude = abs(v(out_p) - v(out_n))
let rout_ohm = magnitude
echo "rout_ohm = $&rout_ohm"
.endc

.end
