replica drop at a fixed current

* The replica alone at the corner's supply with 1 mA into tail_rep, its bases
* fed as the bias block feeds them.
vsupply vdd 0 {vdd}
xrep vdd rep_c rf_bias lo_bias tail_rep 0 replica
itail tail_rep 0 1m
.include benches/lib/base_bias.spice

* the base feeds on idle ports
.include benches/lib/idle_ports.spice

.control
set num_threads=1
op
let drop_mv = 1e3 * (v(vdd) - v(rep_c))
let tail_v = v(tail_rep)
echo "drop_mv = $&drop_mv"
echo "tail_v = $&tail_v"
.endc

.end
