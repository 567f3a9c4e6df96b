model parameters: core, buffer and ports at the trimmed code

* measure/model_bench.py sets the code bits
.param enable=1
.include benches/lib/model_macro.spice
.include benches/lib/ac_ports.spice

* test currents into the core outputs and the buffer outputs
iprobe_p 0 if_p dc 0 ac 0
iprobe_n 0 if_n dc 0 ac 0 180
itest_p 0 out_p dc 0 ac 0
itest_n 0 out_n dc 0 ac 0 180

.control
option reltol=1e-5

* operating point
op
let tail = i(vmeter_p) + i(vmeter_n)
let drop = v(vdd) - (v(if_p) + v(if_n)) / 2
* each follower keeps its name in the extracted buffer, the tail fingers do not
let follower_p = -@q.xbuffer.xqf_p.qnpn13g2[ie]
let follower_n = -@q.xbuffer.xqf_n.qnpn13g2[ie]
echo "point tail $&tail"
echo "point drop $&drop"
echo "point follower_p $&follower_p"
echo "point follower_n $&follower_n"
echo "point rf_p $&v(rf_p)"
echo "point rf_n $&v(rf_n)"
echo "point lo_p $&v(lo_p)"
echo "point lo_n $&v(lo_n)"
echo "point if_p $&v(if_p)"
echo "point if_n $&v(if_n)"
echo "point tail_p $&v(tail_p)"
echo "point tail_n $&v(tail_n)"

* RF base over RF EMF
alter @vrf_p[acmag] = 0.5
alter @vrf_n[acmag] = 0.5
ac lin 16 35g 50g
let ratio = v(rf_p) - v(rf_n)
wrdata rf_ratio.txt ratio
alter @vrf_p[acmag] = 0
alter @vrf_n[acmag] = 0

* LO base over LO EMF
alter @vlo_p[acmag] = 0.5
alter @vlo_n[acmag] = 0.5
ac lin 8 27g 34g
let ratio = v(lo_p) - v(lo_n)
wrdata lo_ratio.txt ratio
alter @vlo_p[acmag] = 0
alter @vlo_n[acmag] = 0

* output node impedance with the buffer and its load, one ampere differential
alter @iprobe_p[acmag] = 0.5
alter @iprobe_n[acmag] = 0.5
ac dec 40 1g 100g
let node = v(if_p) - v(if_n)
wrdata core_node.txt node

* buffer without its load
* The model's follower is an EMF behind its output resistance, so both are
* taken with the load resistor opened.
alter rload = 1e12
ac lin 1 12g 12g
let gain = (v(out_p) - v(out_n)) / (v(if_p) - v(if_n))
wrdata buffer_gain.txt gain
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0

* buffer output impedance, one side
alter @itest_p[acmag] = 0.5
alter @itest_n[acmag] = 0.5
ac lin 1 12g 12g
let output = v(out_p) - v(out_n)
wrdata buffer_output.txt output
.endc

.end
