* tail dac replica settling on a 16 lsb step

* supplies
vsupply vdd 0 {vdd}
vlow vdd_lv 0 {vdd_lv}

* gate bias reference for the bias block to copy
* The diode is four core units at 1.4 mA, so that vg recovers from the
* replica's switching charge in time. One unit left the replica 110 ns to settle.
xbias_res vdd vg 0 rppd w=8u l=50u
xbias vg vg 0 0 sg13_hv_nmos w=768u l=5u ng=128 as=147.7p ad=145.9p ps=829.2u pd=816.6u

* code sources with 100 ps edges through 100 ohm into the kit buffers
* code4 steps 0 to 16 at 10 ns and back at 410 ns, code 11 is set at 610 ns
* and the core is enabled at 810 ns
vstep4 drive4 0 pulse(0 {vdd_lv} 10n 100p 100p 400n 2u)
vstep3 drive3 0 pulse(0 {vdd_lv} 610n 100p 100p 2u 4u)
vstep2 drive2 0 0
vstep1 drive1 0 pulse(0 {vdd_lv} 610n 100p 100p 2u 4u)
vstep0 drive0 0 pulse(0 {vdd_lv} 610n 100p 100p 2u 4u)
vstep_en drive_en 0 pulse(0 {vdd_lv} 810n 100p 100p 2u 4u)
rdrive4 drive4 in4 100
rdrive3 drive3 in3 100
rdrive2 drive2 in2 100
rdrive1 drive1 in1 100
rdrive0 drive0 in0 100
rdrive_en drive_en in_en 100
xbuf4 code4 in4 vdd_lv 0 sg13g2_buf_2
xbuf3 code3 in3 vdd_lv 0 sg13g2_buf_2
xbuf2 code2 in2 vdd_lv 0 sg13g2_buf_2
xbuf1 code1 in1 vdd_lv 0 sg13g2_buf_2
xbuf0 code0 in0 vdd_lv 0 sg13g2_buf_2
xbuf_en en in_en vdd_lv 0 sg13g2_buf_2

* replica load and the core's emitters
rload vdd tail_rep 400
vemitter emitter 0 0.8
remitter_p emitter tail_p 20
remitter_n emitter tail_n 20

xdac tail_p tail_n tail_rep code4 code3 code2 code1 code0 en vg vdd_lv 0 tail_dac

.control
set num_threads=1
option method=gear reltol=1e-4
save v(tail_rep) v(drive4) v(drive_en) v(vg) v(vdd_lv) vemitter#branch
echo "transient to 1210 ns"
tran 20p 1210n 0 100p

* levels and the quarter lsb band of the replica
meas tran level_zero find v(tail_rep) at=9n
meas tran level_high find v(tail_rep) at=405n
meas tran level_back find v(tail_rep) at=605n
let band = (level_zero - level_high) / 64
let error_up = abs(v(tail_rep) - level_high)
let error_down = abs(v(tail_rep) - level_back)
meas tran rail find v(vdd_lv) at=5n
let half = rail / 2

* last exit from the band after each edge of code4
meas tran edge_up when v(drive4)=$&half rise=1
meas tran edge_down when v(drive4)=$&half fall=1
meas tran last_up when error_up=$&band cross=last from=10n to=400n
meas tran last_down when error_down=$&band cross=last from=410n to=600n
let settle_up = 1e9 * (last_up - edge_up)
let settle_down = 1e9 * (last_down - edge_down)
let settle = settle_up
if settle_down > settle_up
  let settle = settle_down
end

* core current after enable, a quarter of its lsb is 8 * band / 400 ohm
let core = -vemitter#branch
meas tran core_final find core at=1205n
let core_band = band / 50
let error_enable = abs(core - core_final)
meas tran edge_enable when v(drive_en)=$&half rise=1
meas tran last_enable when error_enable=$&core_band cross=last from=810n to=1200n
let enable_settle = 1e9 * (last_enable - edge_enable)
let core_ma = 1e3 * core_final

let band_mv = 1e3 * band
echo "band_mv = $&band_mv"
echo "settle_up_ns = $&settle_up"
echo "settle_down_ns = $&settle_down"
echo "settle_ns = $&settle"
echo "core_code11_ma = $&core_ma"
echo "enable_settle_ns = $&enable_settle"
.endc

.end
