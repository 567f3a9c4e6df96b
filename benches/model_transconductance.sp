model parameters: transconductance of the RF pair

* The core on its DAC at the trimmed code, its outputs held at their
* operating point so that the meters read the quad's output current. The LO
* bases are steered 0.3 V apart so that one switch of each pair carries all
* of its transconductor's current. measure/model_bench.py sets the bits, the
* levels and joined: 1 joins the two tails through 1 mohm as the bridge joins
* them at RF, for the DC sweep, and 0 leaves the core as drawn, for the AC run.
.param enable=1
.include benches/lib/model_macro.spice
rjoin core_tail_p core_tail_n {joined*1e-3+(1-joined)*1e12}
.csparam tails_joined={joined}

* RF bases at their operating point, apart by the sweep's value
vlevel_p level_p 0 {rf_p_level}
vlevel_n level_n 0 {rf_n_level}
vsweep sweep 0 dc 0 ac 1
erf_p rf_p level_p sweep 0 0.5
erf_n rf_n level_n sweep 0 -0.5

* LO steered
vlo_drive_p lo_p 0 {lo_level+0.15}
vlo_drive_n lo_n 0 {lo_level-0.15}

* outputs held
vhold_p if_p 0 {if_p_level}
vhold_n if_n 0 {if_n_level}

.control
option reltol=1e-5
if tails_joined
  * DC transfer of the pair
  dc vsweep -20m 20m 5m
  let output = i(vhold_n) - i(vhold_p)
  wrdata pair_dc.txt output
else
  * transconductance over the RF band
  ac lin 16 35g 50g
  let output = i(vhold_n) - i(vhold_p)
  wrdata transconductance.txt output
end
.endc

.end
