comparator kickback on the divider taps

* gear integration avoids a timestep stall at slow_hot
.option method=gear reltol=1e-4

* supplies and reference
vsupply vdd 0 {vdd}
vlogic vlv 0 {vdd_lv}
vcore vlv_dut 0 {vdd_lv}
vreference vref 0 1.2

* replica collector near the trip point
* The sense taps differ by (vdd - rep_c)/3, so about 409 mV of drop sits on
* the reference step. vside is trimmed below to put the input 3 mV either
* side of it, because the divider current also drops across the 800 ohm.
vreplica rep_mid 0 {vdd - 0.409}
vside rep_src rep_mid 0
rreplica rep_src rep_c 800

* dividers and ladder
xsense vdd rep_c vref sense_p sense_n ref_p ref_n 0 sense

* clock through a kit buffer
vclock clk_src 0 pulse(0 {vdd_lv} 2n 50p 50p 4.95n 10n)
xclock clk clk_src vlv 0 sg13g2_buf_2

* device under test and its load
xdut vlv_dut 0 clk sense_p sense_n ref_p ref_n comp comparator
xload comp_b comp vlv 0 sg13g2_inv_1

.control
set num_threads=1
save v(sense_p) v(sense_n) v(ref_p) v(ref_n) v(clk) v(comp) v(vlv) i(vcore)
set worst_kick = 0
set worst_peak = 0
set worst_power = 0

* input step with the replica source centred
op
let centre = (v(sense_p) - v(sense_n)) - (v(ref_p) - v(ref_n))
set centre = "$&centre"
destroy all

* both decisions, 3 mV either side of the trip point
foreach side 3e-3 -3e-3
  let shift = 3 * ($centre - $side)
  alter vside dc = $&shift
  op
  let input = 1000 * ((v(sense_p) - v(sense_n)) - (v(ref_p) - v(ref_n)))
  echo "side $side input $&input mV"
  destroy all
  tran 20p 202n
  let half = v(vlv)[0] / 2

  * rising clk at the cell, for the twentieth decision
  meas tran edge_time when v(clk) = $&half rise=20
  foreach node sense_p sense_n ref_p ref_n
    let static = v($node)[0]
    let error = v($node) - static
    meas tran sampled find v($node) at=$&edge_time
    let kick = 1000 * abs(sampled - static)
    let peak = 1000 * vecmax(abs(error))
    echo "side $side node $node kick $&kick mV peak $&peak mV"
    if kick > $worst_kick
      set worst_kick = "$&kick"
    end
    if peak > $worst_peak
      set worst_peak = "$&peak"
    end
  end

  * comp must hold one level from the first decision on
  meas tran comp_lowest min v(comp) from=3n to=202n
  meas tran comp_highest max v(comp) from=3n to=202n
  echo "side $side comp between $&comp_lowest and $&comp_highest V"

  * supply power over the last ten cycles
  meas tran supply_current avg i(vcore) from=102n to=202n
  let power = -1000 * supply_current * v(vlv)[0]
  echo "side $side power $&power mW"
  if power > $worst_power
    set worst_power = "$&power"
  end
  destroy all
end

echo "kickback_mv = $worst_kick"
echo "kickback_peak_mv = $worst_peak"
echo "power_mw = $worst_power"
.endc

.end
