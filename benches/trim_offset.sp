* trim trip point over mismatch

* gear integration avoids timestep stalls in the latch
.option method=gear reltol=1e-4

* supplies and reference
vsupply vdd 0 {vdd}
vlogic vlv 0 {vdd_lv}
vreference vref 0 1.2

* replica collector through its 400 ohm load
* vreplica sets the drop at the source. The divider current adds about 5 mV
* across the 400 ohm, so the drop is read at rep_c itself. vstep stays at
* zero in the 20 ns search runs and steps the drop by 0.4 V in the settling run.
vreplica vdd rep_mid 0.409
vstep rep_mid rep_src pulse(0 0.4 30n 100p 100p 100n 1u)
rreplica rep_src rep_c 400

* dividers and ladder
xsense vdd rep_c vref sense_p sense_n ref_p ref_n 0 sense

* clock through a kit buffer
vclock clk_src 0 pulse(0 {vdd_lv} 2n 50p 50p 4.95n 10n)
xclock clk clk_src vlv 0 sg13g2_buf_2

* comparator and its load
xdut vlv 0 clk sense_p sense_n ref_p ref_n comp comparator
xload comp_b comp vlv 0 sg13g2_inv_1

.control
set num_threads=1
save v(comp) v(vlv) v(vdd) v(rep_c) v(vref) v(sense_p) v(sense_n) v(ref_p) v(ref_n)

* design trip point and lsb of load drop
* The taps are five of the ladder's 43.5 units apart and the dividers take a
* third of each side, so the loop trips at 3 * vref * 5/43.5 of drop at rep_c.
* One code moves the replica current by 41.25 uA, 16.5 mV across 400 ohm.
op
let design_value = 3 * v(vref) * 5 / 43.5
set design = "$&design_value"
set lsb = 16.5e-3
destroy all

* bisect the source drop on the second decision
* comp high means the drop is below the trip point. The range is four LSB
* either side of the design value, so a trip outside it reads about 4 LSB.
let low_start = $design - 4 * $lsb
let high_start = $design + 4 * $lsb
set low = "$&low_start"
set high = "$&high_start"
echo "bisecting the drop between $low and $high V"
repeat 12
  let middle = ($low + $high) / 2
  alter vreplica dc = $&middle
  tran 20p 20n 0 100p
  let final = v(comp)[length(v(comp)) - 1]
  let half = v(vlv)[0] / 2
  if final > half
    set low = "$&middle"
  else
    set high = "$&middle"
  end
  destroy all
end

* drop at rep_c at the trip point
let middle = ($low + $high) / 2
alter vreplica dc = $&middle
op
let trip = v(vdd) - v(rep_c)
let trip_mv = 1000 * trip
let design_mv = 1000 * $design
let error_lsb = (trip - $design) / $lsb
echo "trip_drop_mv = $&trip_mv"
echo "trip_design_mv = $&design_mv"
echo "trip_error_lsb = $&error_lsb"

* shares of the error at the trip point
* Each divider's error against a third of its input and the ladder's step
* against vref 5/43.5 are read at the taps and referred to the drop. The
* comparator's offset and trip error are what remains.
let divider_error = (v(sense_p) - v(vdd) / 3) - (v(sense_n) - v(rep_c) / 3)
let ladder_error = (v(ref_p) - v(ref_n)) - v(vref) * 5 / 43.5
let divider_lsb = -3 * divider_error / $lsb
let ladder_lsb = 3 * ladder_error / $lsb
let comparator_lsb = error_lsb - divider_lsb - ladder_lsb
echo "divider_share_lsb = $&divider_lsb"
echo "ladder_share_lsb = $&ladder_lsb"
echo "comparator_share_lsb = $&comparator_lsb"
destroy all

* divider settling after a 0.4 V step of rep_c, clock stopped
* A quarter LSB of drop is a twelfth of an LSB at sense_n. The clock is held
* low so that kickback, which has its own row, stays out of this figure. Both
* final levels are operating points, so a slow tail cannot hide in them, and a
* tap still outside the band at the end of its step reads the whole step.
let stepped = $&middle + 0.4
alter vreplica dc = $&stepped
op
set level_up = "$&v(sense_n)"
destroy all
alter vreplica dc = $&middle
op
set level_back = "$&v(sense_n)"
destroy all
alter @vclock[pulse] = [ 0 0 2n 50p 50p 4.95n 10n ]
echo "stepping rep_c by 0.4 V and back"
tran 20p 230n 0 100p
let band = $lsb / 12
let error_up = abs(v(sense_n) - $level_up)
let error_back = abs(v(sense_n) - $level_back)
meas tran end_up find error_up at=129n
meas tran end_back find error_back at=229n
let settle_up = 99
let settle_back = 98.9
if end_up <= band
  meas tran last_up when error_up=$&band cross=last from=30n to=129n
  let settle_up = 1e9 * (last_up - 30e-9)
end
if end_back <= band
  meas tran last_back when error_back=$&band cross=last from=130.1n to=229n
  let settle_back = 1e9 * (last_back - 130.1e-9)
end
let settle = settle_up
if settle_back > settle_up
  let settle = settle_back
end
echo "divider_settle_ns = $&settle"
.endc

.end
