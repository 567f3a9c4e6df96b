* supplies ramped from 0 V

* Decks set ramp. vdd, vdd_lv and vref rise together.
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vlow vdd_lv 0 pwl(0 0 {ramp} {vdd_lv})
vreference reference_source 0 pwl(0 0 {ramp} 1.2)
rreference reference_source vref 100
