band edge, 50 GHz RF against a 34 GHz LO, code held at each corner's calibrated code

.include cells/dowqcal.spice

* code held, no search
* Each corner holds the code that calibration picks at that corner instead of
* searching for it, so that the band edge costs a convert_fixed run and not a
* convert run. The table's control block must run before the fixture's.
.include benches/lib/calibrated_code.spice
.include benches/lib/held_code_convert.spice

* band edge tones
* Set after the fixture, whose driven ports hold 42 and 30 GHz, because the
* last .param wins.
.param rf_hz=50g lo_hz=34g

.end
