convert with no calibration, code held at the typical corner's

.include cells/dowqcal.spice
.include benches/lib/held_code_convert.spice

.end
