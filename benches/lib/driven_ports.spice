* driven RF and LO ports

* Decks set rf_emf, lo_emf and start. A deck may set rf_hz and lo_hz after
* including this file, and --at may set them for any deck.
.param rise=100p rf_hz=42g lo_hz=30g

* RF and LO in antiphase, idle until start
* Each EMF is a sine less the same sine decaying with a 100 ps time constant,
* so that it rises from zero with no step in its slope. A sine switched on at
* full amplitude stopped ngspice with a time step too small in the LO bias
* diode; the difference is below 1e-17 of the tone at the measuring window.
vrf_p rf_source_p rf_rise_p dc 0 sin(0 {rf_emf} {rf_hz} {start})
vrf_rise_p rf_rise_p 0 dc 0 sin(0 {-rf_emf} {rf_hz} {start} {1/rise})
vrf_n rf_source_n rf_rise_n dc 0 sin(0 {-rf_emf} {rf_hz} {start})
vrf_rise_n rf_rise_n 0 dc 0 sin(0 {rf_emf} {rf_hz} {start} {1/rise})
vlo_p lo_source_p lo_rise_p dc 0 sin(0 {lo_emf} {lo_hz} {start})
vlo_rise_p lo_rise_p 0 dc 0 sin(0 {-lo_emf} {lo_hz} {start} {1/rise})
vlo_n lo_source_n lo_rise_n dc 0 sin(0 {-lo_emf} {lo_hz} {start})
vlo_rise_n lo_rise_n 0 dc 0 sin(0 {lo_emf} {lo_hz} {start} {1/rise})

* source resistance and input DC blocks
.include benches/lib/port_network.spice
