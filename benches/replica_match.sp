replica drop against the core's at the same code

.include cells/dowqcal.spice
.include benches/lib/code_staircase_fixture.spice

* core enabled, as after the search
venable enable_source 0 pwl(0 0 {ramp} {vdd_lv})
xbuffer_enable en enable_source vdd_lv 0 sg13g2_buf_2

.control
save time v(vdd) v(xdut.rep_c) v(xdut.if_p) v(xdut.if_n)
* The stop time is the fixture's first_slot plus 32 slots.
tran 1p 1480n 0 100p
let replica = v(vdd) - v(xdut.rep_c)
let core = v(vdd) - (v(xdut.if_p) + v(xdut.if_n)) / 2

* the code whose replica drop lies closest to 400 mV
let code = 0
let best_code = -1
let best_distance = 1
let best_core = 0
let best_replica = 0
while code < 32
  let sample = 200n + (code + 1) * 40n - 1n
  meas tran replica_level find replica at=$&sample
  meas tran core_level find core at=$&sample
  let distance = abs(replica_level - 0.4)
  if distance < best_distance
    let best_distance = distance
    let best_code = code
    let best_core = core_level
    let best_replica = replica_level
  end
  let code = code + 1
end

let core_drop_mv = 1e3 * best_core
let replica_drop_mv = 1e3 * best_replica
let drop_difference_mv = 1e3 * abs(best_core - best_replica)
echo "match_code = $&best_code"
echo "core_drop_mv = $&core_drop_mv"
echo "replica_drop_mv = $&replica_drop_mv"
echo "drop_difference_mv = $&drop_difference_mv"
.endc

.end
