comparator trip point over the sense common mode

* gear integration avoids timestep stalls in the latch
.option method=gear reltol=1e-4

* supply and clock
vsupply vlv 0 {vdd_lv}
vclock clk_src 0 pulse(0 {vdd_lv} 2n 50p 50p 4.95n 10n)
xclock clk clk_src vlv 0 sg13g2_buf_2

* inputs through the divider impedances
* delta is the sense step less the reference step of 5/44 of 1.2 V.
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
save v(comp) v(vlv)
set worst = 0
set wrong = 0
foreach level 0.98 1.035 1.09
  alter vcommon dc = $level

  * bisect delta on the second decision; comp high means delta is below the trip
  set low = -8e-3
  set high = 8e-3
  repeat 12
    let middle = ($low + $high) / 2
    alter vdelta dc = $&middle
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
  let trip = 1000 * ($low + $high) / 2
  echo "common $level trip $&trip mV"
  if abs(trip) > $worst
    let worst_new = abs(trip)
    set worst = "$&worst_new"
  end

  * large steps must still decide the right way
  foreach step -150e-3 -40e-3 40e-3 150e-3 300e-3
    alter vdelta dc = $step
    tran 20p 20n 0 100p
    let final = v(comp)[length(v(comp)) - 1]
    let half = v(vlv)[0] / 2
    let high_expected = $step lt 0
    let high_seen = final gt half
    if high_seen <> high_expected
      let wrong_new = $wrong + 1
      set wrong = "$&wrong_new"
      echo "common $level step $step wrong decision"
    end
    destroy all
  end
end
echo "trip_error_mv = $worst"
echo "wrong_decisions = $wrong"
.endc

.end
