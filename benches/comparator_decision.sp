comparator decision time 1.4 mV beyond the trip point

* gear integration avoids timestep stalls in the latch
.option method=gear reltol=1e-4

* supply and clock
* The first edge sets comp from a large input. The clock then stays low
* while the input settles through the tap impedances, and the second edge
* is the one that is timed.
vsupply vlv 0 {vdd_lv}
vclock clk_src 0 pwl(0 0 2n 0 2.05n {vdd_lv} 7n {vdd_lv} 7.05n 0 150n 0 150.05n {vdd_lv} 155n {vdd_lv} 155.05n 0)
xclock clk clk_src vlv 0 sg13g2_buf_2

* inputs through the divider impedances
vcommon common 0 1.035
vdelta delta 0 0
bsense_p sp_src 0 v = v(common) + (0.13636364 + v(delta)) / 2
bsense_n sn_src 0 v = v(common) - (0.13636364 + v(delta)) / 2
vref_p rp_src 0 1.06363636
vref_n rn_src 0 0.92727273
rsense_p sp_src sense_p 50k
rsense_n sn_src sense_n 50k
rref_p rp_src ref_p 30k
rref_n rn_src ref_n 30k

* device under test and its load
xdut vlv 0 clk sense_p sense_n ref_p ref_n comp comparator
xload comp_b comp vlv 0 sg13g2_inv_1

.control
set num_threads=1
save v(comp) v(clk) v(vlv)
set worst = 0
foreach level 0.98 1.09
  alter vcommon dc = $level

  * trip point from the first decision alone
  set low = -8e-3
  set high = 8e-3
  repeat 11
    let middle = ($low + $high) / 2
    alter @vdelta[pwl] = [ 0 $&middle 1 $&middle ]
    tran 10p 6.5n
    let final = v(comp)[length(v(comp)) - 1]
    let half = v(vlv)[0] / 2
    if final > half
      set low = "$&middle"
    else
      set high = "$&middle"
    end
    destroy all
  end
  let trip = ($low + $high) / 2
  let trip_mv = 1000 * trip
  set trip = "$&trip"
  echo "common $level trip $&trip_mv mV"

  * comp rising, then falling, 1.4 mV beyond the trip point
  foreach sign -1 1
    let start = $trip - $sign * 20e-3
    let target = $trip + $sign * 1.4e-3
    alter @vdelta[pwl] = [ 0 $&start 8n $&start 8.5n $&target 1 $&target ]
    tran 10p 156n 0 100p
    let half = v(vlv)[0] / 2
    meas tran clock_edge when v(clk) = $&half rise=2
    meas tran comp_edge when v(comp) = $&half td=149n
    let delay = 1e9 * (comp_edge - clock_edge)
    echo "common $level sign $sign decision $&delay ns"
    if delay > $worst
      set worst = "$&delay"
    end
    destroy all
  end
end
echo "decision_ns = $worst"
.endc

.end
