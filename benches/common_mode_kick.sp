common-mode kick of both inputs

* The whole macro on DC supplies, at the code that calibration picks at the
* corner, held from the operating point on, and the clock stopped. Each
* input pin goes through its 2 pF DC block to a node that reaches ground
* through the inductance, with 100 ohm across the two nodes of each input, as
* in an array where a balun's centre tap or a bond wire is the only common-mode
* path. A common-mode current pulse into the pins then kicks both inputs at
* once. With converting=1 the LO and RF sources sit in series with each 100 ohm,
* so the common mode still sees only the inductance, and the deck runs the
* same case again without the kick, so that measure.ringdown can take the
* kick's response as the difference of the two runs.
.include cells/dowqcal.spice
.include benches/lib/held_code_macro.spice
.include benches/lib/if_load.spice

* case
* --at sets inductance (each pin's path to ground) and converting (0 or 1).
.param inductance=1n converting=0
.param kick_at=1n ring_time=12n kick_charge=20f kick_on=1
.param rise=100p rf_hz=42g lo_hz=30g rf_dbm=-40 lo_dbm=-6
.csparam stop_time={kick_at+ring_time}
.csparam case_inductance={inductance}
.csparam case_converting={converting}
.csparam case_kick_at={kick_at}
.csparam case_kick_charge={kick_charge}
.csparam case_rf_hz={rf_hz}
.csparam case_lo_hz={lo_hz}

* Gear integration, as in the converter fixture
.option method=gear reltol=1e-4

* input DC blocks
crf_p rf_feed_p rf_p 2p
crf_n rf_feed_n rf_n 2p
clo_p lo_feed_p lo_p 2p
clo_n lo_feed_n lo_n 2p

* common-mode paths to ground
lrf_p rf_feed_p 0 {inductance}
lrf_n rf_feed_n 0 {inductance}
llo_p lo_feed_p 0 {inductance}
llo_n lo_feed_n 0 {inductance}

* differential sources in series with 100 ohm
* Each EMF is the whole differential one, a sine less the same sine decaying
* with the rise time constant, as in driven_ports.spice, so that it starts with
* no step in its slope. Its peak is sqrt(8 R P) for P available into 100 ohm.
.param rf_emf={converting*sqrt(8*100*1e-3*10**(rf_dbm/10))}
.param lo_emf={converting*sqrt(8*100*1e-3*10**(lo_dbm/10))}
vrf rf_feed_p rf_rise dc 0 sin(0 {rf_emf} {rf_hz} 0)
vrf_rise rf_rise rf_series dc 0 sin(0 {-rf_emf} {rf_hz} 0 {1/rise})
rrf rf_series rf_feed_n 100
vlo lo_feed_p lo_rise dc 0 sin(0 {lo_emf} {lo_hz} 0)
vlo_rise lo_rise lo_series dc 0 sin(0 {-lo_emf} {lo_hz} 0 {1/rise})
rlo lo_series lo_feed_n 100

* common-mode kick
* A trapezoid of 5 ps edges and 15 ps top carries its peak times 20 ps, and each
* input takes kick_charge, half into each pin.
.param kick_current={kick_on*kick_charge/2/20p}
ikick_rf_p 0 rf_p dc 0 pulse(0 {kick_current} {kick_at} 5p 5p 15p 1)
ikick_rf_n 0 rf_n dc 0 pulse(0 {kick_current} {kick_at} 5p 5p 15p 1)
ikick_lo_p 0 lo_p dc 0 pulse(0 {kick_current} {kick_at} 5p 5p 15p 1)
ikick_lo_n 0 lo_n dc 0 pulse(0 {kick_current} {kick_at} 5p 5p 15p 1)

.control
set num_threads=1
set filetype=binary

* case line for measure.ringdown
echo "common mode kick: inductance $&case_inductance H, converting $&case_converting, kick at $&case_kick_at s, charge $&case_kick_charge C, stop at $&stop_time s, rf $&case_rf_hz Hz, lo $&case_lo_hz Hz"

* kicked run
save time v(rf_p) v(rf_n) v(lo_p) v(lo_n) v(vdd_lv) v(en) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 0.5p $&stop_time 0 0.5p
write kicked.raw

* reference run without the kick
* Only a converting case needs it, since an idle one sits at its operating
* point until the kick unless it starts by itself, which measure.ringdown
* reads before the kick. The pulses stay in the circuit at zero height, so
* that both runs keep the same breakpoints.
if case_converting > 0.5
  alterparam kick_on=0
  reset
  tran 0.5p $&stop_time 0 0.5p
  write reference.raw
end
.endc

.end
