mixer core LO-to-IF feedthrough, no mismatch

* The core alone at the corner's supply. The bases are biased as the bias
* block does it, from kit rppd and diode-connected npn13G2, through 2 k base
* feeds; the tail halves are ideal and trimmed until the load drops 400 mV.
* The LO drives lo_p and lo_n from 100 ohm differential through DC blocks,
* and the RF ports sit idle on their 50 ohm sources.
vsupply vdd 0 {vdd}
xcore vdd if_p if_n rf_p rf_n lo_p lo_n tail_p tail_n 0 mixer_core
itail_p tail_p 0 4m
itail_n tail_n 0 4m

* bias stack, lo_bias near vdd - 0.5 V
xr1 vdd lo_bias 0 rppd w=2e-6 l=7.45e-6
xqb2 lo_bias lo_bias stack_mid 0 npn13G2 Nx=1
xr2 stack_mid rf_bias 0 rppd w=2e-6 l=2.97e-6
xqb1 rf_bias rf_bias stack_low 0 npn13G2 Nx=1
xr3 stack_low 0 0 rppd w=2e-6 l=13.7e-6

* base feeds
xrbrp rf_bias rf_p 0 rppd w=1e-6 l=7.5e-6
xrbrn rf_bias rf_n 0 rppd w=1e-6 l=7.5e-6
xrblp lo_bias lo_p 0 rppd w=1e-6 l=7.5e-6
xrbln lo_bias lo_n 0 rppd w=1e-6 l=7.5e-6

* LO, -6 dBm available from 100 ohm differential: 0.448 V peak open circuit
vlo_p lo_source_p 0 dc 0 sin(0 0.224 30g)
vlo_n lo_source_n 0 dc 0 sin(0 -0.224 30g)
rlo_p lo_source_p lo_feed_p 50
rlo_n lo_source_n lo_feed_n 50
clo_p lo_feed_p lo_p 2p
clo_n lo_feed_n lo_n 2p

* RF ports idle on their sources
rrf_p rf_p rf_feed_p 50
rrf_n rf_n rf_feed_n 50
crf_p rf_feed_p 0 2p
crf_n rf_feed_n 0 2p

.control
set num_threads=1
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
let tail_ma = 1e3 * current
echo "tail_ma = $&tail_ma"

* 60 LO periods; the post takes the last 30
save time v(lo_p) v(lo_n) v(if_p) v(if_n)
tran 0.1p 2n 0 0.1p
write bench.raw
.endc

.end
