* bias

.subckt bias vdd rf_p rf_n lo_p lo_n rf_bias lo_bias vg_tail vg_dac vss

* LO and RF bias stack, 0.5 mA
* The stack's current is (vdd - 2 V_BE) over the three rppd, so each level is a
* fixed share of that and the rppd corner cancels. R1 takes 31 % (0.5 V at
* typical), R2 13 % and R3 56 %, which puts the core's tail near 0.8 V at
* typical and above 0.55 V at slow_cold.
xr1 vdd lo_bias vss rppd w=2e-6 l=7.45e-6
xqb2 lo_bias lo_bias stack_mid vss npn13G2 Nx=1
xr2 stack_mid rf_bias vss rppd w=2e-6 l=2.97e-6
xqb1 rf_bias rf_bias stack_low vss npn13G2 Nx=1
xr3 stack_low vss vss rppd w=2e-6 l=13.7e-6

* base feeds
* 2 k rppd to each base keeps the bias network off the 50 ohm RF and LO ports
xrbrp rf_bias rf_p vss rppd w=1e-6 l=7.5e-6
xrbrn rf_bias rf_n vss rppd w=1e-6 l=7.5e-6
xrblp lo_bias lo_p vss rppd w=1e-6 l=7.5e-6
xrbln lo_bias lo_n vss rppd w=1e-6 l=7.5e-6

* common-mode damping of the inputs
* In common mode the transconductors pass the RF's base current through the
* quad into the LO bases with a current gain near one, so the two inputs form
* an active two-port, regenerative on a lossless common-mode path. A shunt on
* each pin to a centre node held to vss by 0.5 pF makes the two-port passive
* from 1 to 300 GHz: 110 ohm on each LO pin and 1 k on each RF pin. Lower LO
* shunts widen the margin at fast_cold but take LO swing where the HBTs are slow
* and cold, 0.4 dB at slow devices with fast passives for 90 ohm. The centres
* float at DC, so no bias level moves. They charge through the 2 k feeds as vdd
* ramps, which is why they are no larger: with 2 pF each the LO bases lagged
* a 100 ns ramp and put 1.53 V across the quad at fast_cold.
xrdamp_rf_p rf_p rf_centre vss rppd w=2e-6 l=7.47e-6
xrdamp_rf_n rf_n rf_centre vss rppd w=2e-6 l=7.47e-6
xcdamp_rf rf_centre vss cap_cmim w=18.3e-6 l=18.3e-6
xrdamp_lo_p lo_p lo_centre vss rppd w=4e-6 l=1.43e-6
xrdamp_lo_n lo_n lo_centre vss rppd w=4e-6 l=1.43e-6
xcdamp_lo lo_centre vss cap_cmim w=18.3e-6 l=18.3e-6

* follower tail reference
* one 5u finger against the tails' forty-two, 0.17 mA for 7 mA a side
xrt vdd vg_tail vss rppd w=1e-6 l=49.6e-6
xmt vg_tail vg_tail vss vss sg13_hv_nmos w=5e-6 l=0.5e-6 ng=1 as=1.7e-12 ad=1.7e-12 ps=10.68e-6 pd=10.68e-6

* DAC gate reference
* four DAC units at 1.4 mA, so that vg recovers from the switching charge of
* the replica cells well within each 50 ns trial
xrd vdd vg_dac vss rppd w=8e-6 l=50e-6
xmd vg_dac vg_dac vss vss sg13_hv_nmos w=768e-6 l=5e-6 ng=128 as=147.7e-12 ad=145.9e-12 ps=829.2e-6 pd=816.6e-6

* estimated wire loads
cw_rf_bias rf_bias vss 10f
cw_lo_bias lo_bias vss 10f
cw_vg_tail vg_tail vss 20f
cw_vg_dac vg_dac vss 20f
cw_rf_centre rf_centre vss 10f
cw_lo_centre lo_centre vss 10f

.ends bias
