* tail dac compliance, range and ratio

* supplies
vsupply vdd 0 {vdd}
vlow vdd_lv 0 {vdd_lv}

* gate bias reference for the bias block to copy
* The diode is four core units at 1.4 mA, so that vg recovers from the
* replica's switching charge in time. One unit left the replica 110 ns to settle.
xbias_res vdd vg 0 rppd w=8u l=50u
xbias vg vg 0 0 sg13_hv_nmos w=768u l=5u ng=128 as=147.7p ad=145.9p ps=829.2u pd=816.6u

* code bits and enable at the buffers' rails
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
venable en 0 {vdd_lv}

* forced tail voltages
vtail_p tail_p 0 0.7
vtail_n tail_n 0 0.7
vrep tail_rep 0 0.7

xdac tail_p tail_n tail_rep code4 code3 code2 code1 code0 en vg vdd_lv 0 tail_dac

.control
set num_threads=1
option reltol=1e-5 abstol=1e-13

* Keep results in the constants plot, because every op opens a new plot.
setplot const
let high = 0
let ref_current = 0
let gate = 0
let core = vector(32)
let rep = vector(32)
let half = vector(32)
let core_low = 0
let rep_low = 0
let core_high = 0
let rep_high = 0
let core_off = 0
let core_off_zero = 0

* read the rail for the code bits
op
let const.high = v(vdd_lv)
let const.ref_current = -i(vsupply)
let const.gate = v(vg)
destroy

* sweep every code with both tails at 0.7 V
echo "sweeping 32 codes"
setplot const
let k = 0
while k < 32
  let bit0 = (k % 2) * high
  let bit1 = (floor(k / 2) % 2) * high
  let bit2 = (floor(k / 4) % 2) * high
  let bit3 = (floor(k / 8) % 2) * high
  let bit4 = (floor(k / 16) % 2) * high
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter vcode3 dc = $&bit3
  alter vcode4 dc = $&bit4
  op
  let const.core[const.k] = -(i(vtail_p) + i(vtail_n))
  let const.rep[const.k] = -i(vrep)
  let const.half[const.k] = (i(vtail_p) - i(vtail_n)) / (i(vtail_p) + i(vtail_n))
  destroy
  let const.k = const.k + 1
end

* compliance at code 31, 0.55 V against 0.9 V
echo "compliance at code 31"
alter vtail_p dc = 0.55
alter vtail_n dc = 0.55
alter vrep dc = 0.55
op
let const.core_low = -(i(vtail_p) + i(vtail_n))
let const.rep_low = -i(vrep)
destroy
alter vtail_p dc = 0.9
alter vtail_n dc = 0.9
alter vrep dc = 0.9
op
let const.core_high = -(i(vtail_p) + i(vtail_n))
let const.rep_high = -i(vrep)
destroy

* enable low at code 31 and at code 0, tail still at 0.9 V
* The fixed units bypass the enable switch, so the code units' share is the
* difference between the two.
echo "enable low"
alter venable dc = 0
op
let const.core_off = -(i(vtail_p) + i(vtail_n))
destroy
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
op
let const.core_off_zero = -(i(vtail_p) + i(vtail_n))
destroy

* figures
setplot const
let lsb_core = (core[31] - core[0]) / 31
let lsb_rep = (rep[31] - rep[0]) / 31
let step_core = (core[1,31] - core[0,30]) / lsb_core
let step_rep = (rep[1,31] - rep[0,30]) / lsb_rep
let dnl_core = vecmin(step_core)
let dnl_rep = vecmin(step_rep)
let dnl_min = dnl_core
if dnl_rep < dnl_core
  let dnl_min = dnl_rep
end
let ratio_error = 100 * vecmax(abs(8 * rep / core - 1))
let comp_core = 100 * abs(core_low / core_high - 1)
let comp_rep = 100 * abs(rep_low / rep_high - 1)
let comp_error = comp_core
if comp_rep > comp_core
  let comp_error = comp_rep
end
let half_error = 100 * vecmax(abs(half))
let i_min = 1e3 * core[0]
let i_max = 1e3 * core[31]
let i_unit = 1e3 * lsb_core
let i_ref = 1e3 * ref_current
let i_off = 1e6 * abs(core_off - core_off_zero)
echo "gate_v = $&gate"
echo "i_ref_ma = $&i_ref"
echo "i_unit_ma = $&i_unit"
echo "compliance_core_pct = $&comp_core"
echo "compliance_rep_pct = $&comp_rep"
echo "compliance_error_pct = $&comp_error"
echo "i_min_ma = $&i_min"
echo "half_imbalance_pct = $&half_error"
echo "i_max_ma = $&i_max"
echo "dnl_min_lsb = $&dnl_min"
echo "ratio_error_pct = $&ratio_error"
echo "i_off_ua = $&i_off"
.endc

.end
