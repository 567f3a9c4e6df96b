replica drop at a fixed current

* The replica alone at the corner's supply with 1 mA into tail_rep, its bases
* biased as the bias block does it, from kit rppd and diode-connected npn13G2.
vsupply vdd 0 {vdd}
xrep vdd rep_c rf_bias lo_bias tail_rep 0 replica
itail tail_rep 0 1m

* bias stack
xr1 vdd lo_bias 0 rppd w=2e-6 l=7.45e-6
xqb2 lo_bias lo_bias stack_mid 0 npn13G2 Nx=1
xr2 stack_mid rf_bias 0 rppd w=2e-6 l=2.97e-6
xqb1 rf_bias rf_bias stack_low 0 npn13G2 Nx=1
xr3 stack_low 0 0 rppd w=2e-6 l=13.7e-6

.control
set num_threads=1
op
let drop_mv = 1e3 * (v(vdd) - v(rep_c))
let tail_v = v(tail_rep)
echo "drop_mv = $&drop_mv"
echo "tail_v = $&tail_v"
.endc

.end
