* replica half-cell

.subckt replica vdd rep_c rf_bias lo_bias tail_rep vss

* rsil unit, the core's
.param unit_w=1e-6 unit_l=5.9e-6

* load, 4 R_L
* eight units in series, 400 ohm; 1 mA at typical is half the unit's rating
xrl1 vdd rl1 vss rsil w={unit_w} l={unit_l}
xrl2 rl1 rl2 vss rsil w={unit_w} l={unit_l}
xrl3 rl2 rl3 vss rsil w={unit_w} l={unit_l}
xrl4 rl3 rl4 vss rsil w={unit_w} l={unit_l}
xrl5 rl4 rl5 vss rsil w={unit_w} l={unit_l}
xrl6 rl5 rl6 vss rsil w={unit_w} l={unit_l}
xrl7 rl6 rl7 vss rsil w={unit_w} l={unit_l}
xrl8 rl7 rep_c vss rsil w={unit_w} l={unit_l}

* switch held on
* Nx 1 at 1 mA, the mean current of each quad instance
xqs rep_c lo_bias rep_e vss npn13G2 Nx=1

* transconductor
* one core instance with its own 50 ohm unit, at the core's 1 mA
xqt rep_e rf_bias rep_t vss npn13G2 Nx=1
xre rep_t tail_rep vss rsil w={unit_w} l={unit_l}

.ends replica
