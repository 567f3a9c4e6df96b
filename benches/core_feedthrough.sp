mixer core LO-to-IF feedthrough, no mismatch

* The core alone at the corner's supply, its bases fed as the bias block
* feeds them, on a tail trimmed to 400 mV of load drop. The LO drives lo_p and lo_n from
* 100 ohm differential through DC blocks, and the RF ports sit on their 50 ohm
* sources with no signal.
vsupply vdd 0 {vdd}
xcore vdd if_p if_n rf_p rf_n lo_p lo_n tail_p tail_n 0 mixer_core
.include benches/lib/base_bias.spice
.include benches/lib/tail_trim.spice

* LO at -6 dBm available, from the start of the run
.param rf_emf=0 lo_emf={sqrt(8*100*1e-3*10**(-6/10))/2} start=0
.include benches/lib/driven_ports.spice

.control
set num_threads=1
let tail_ma = 1e3 * current
echo "tail_ma = $&tail_ma"

* 60 LO periods; the post takes the last 30
save time v(lo_p) v(lo_n) v(if_p) v(if_n)
tran 0.1p 2n 0 0.1p
write bench.raw
.endc

.end
