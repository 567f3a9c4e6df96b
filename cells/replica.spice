* replica half-cell

.subckt replica vdd rep_c rf_bias lo_bias tail_rep vss

* load, 4 R_L
* eight rsil units in series, 400 ohm, from the same unit as the core's load;
* 1 mA at typical is half the unit's rating
xrl1 vdd rl1 vss rsil w=1e-6 l=5.9e-6
xrl2 rl1 rl2 vss rsil w=1e-6 l=5.9e-6
xrl3 rl2 rl3 vss rsil w=1e-6 l=5.9e-6
xrl4 rl3 rl4 vss rsil w=1e-6 l=5.9e-6
xrl5 rl4 rl5 vss rsil w=1e-6 l=5.9e-6
xrl6 rl5 rl6 vss rsil w=1e-6 l=5.9e-6
xrl7 rl6 rl7 vss rsil w=1e-6 l=5.9e-6
xrl8 rl7 rep_c vss rsil w=1e-6 l=5.9e-6

* switch held on
* Nx 1 at 1 mA, the current density of the quad
xqs rep_c lo_bias rep_e vss npn13G2 Nx=1

* transconductor
* two core instances with their own degeneration, at the core's 0.5 mA each
xqt1 rep_e rf_bias rep_t1 vss npn13G2 Nx=1
xqt2 rep_e rf_bias rep_t2 vss npn13G2 Nx=1
xre1a rep_t1 rep_t1b vss rsil w=1e-6 l=5.9e-6
xre1b rep_t1b rep_t1c vss rsil w=1e-6 l=5.9e-6
xre1c rep_t1c tail_rep vss rsil w=1e-6 l=5.9e-6
xre2a rep_t2 rep_t2b vss rsil w=1e-6 l=5.9e-6
xre2b rep_t2b rep_t2c vss rsil w=1e-6 l=5.9e-6
xre2c rep_t2c tail_rep vss rsil w=1e-6 l=5.9e-6

* estimated wire loads
cw_rep_c rep_c vss 5f
cw_rep_e rep_e vss 3f
cw_tail_rep tail_rep vss 5f

.ends replica
