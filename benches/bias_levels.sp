bias levels and headroom with the trimmed tail

.include benches/lib/core_fixture.spice
.include benches/lib/idle_ports.spice

.include benches/lib/if_load.spice

.control
op

* levels
let lo_bias_v = v(lo_bias)
let lo_drop_v = v(vdd) - v(lo_bias)
let rf_bias_v = v(rf_bias)
let tail_v = v(tail_p)
if v(tail_n) lt tail_v
  let tail_v = v(tail_n)
end
let out_p_v = v(out_p)
let out_n_v = v(out_n)
let out_cm_v = (v(out_p) + v(out_n)) / 2
echo "lo_bias_v = $&lo_bias_v"
echo "lo_drop_v = $&lo_drop_v"
echo "rf_bias_v = $&rf_bias_v"
echo "tail_v = $&tail_v"
echo "out_p_v = $&out_p_v"
echo "out_n_v = $&out_n_v"
echo "out_cm_v = $&out_cm_v"

* collector-emitter voltages
let quad_vce_v = v(if_p) - v(xcore.qe_p)
let transconductor_vce_v = v(xcore.qe_p) - v(xcore.ep1)
let follower_vce_v = v(vdd) - v(xbuffer.fe_p)
echo "quad_vce_v = $&quad_vce_v"
echo "transconductor_vce_v = $&transconductor_vce_v"
echo "follower_vce_v = $&follower_vce_v"

* follower current
* the follower keeps its name in the extracted buffer, the tail fingers do not
let follower_ma = -1e3 * @q.xbuffer.xqf_p.qnpn13g2[ie]
echo "follower_ma = $&follower_ma"
.endc

.end
