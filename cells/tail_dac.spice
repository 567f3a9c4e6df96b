* tail current dac

.subckt tail_dac tail_p tail_n tail_rep code4 code3 code2 code1 code0 en vg vdd_lv vss

* core current cells
* Every hv device is built of 6u x 5u fingers, 32 to a core unit of 0.33 mA. The 5u
* length holds the current within 1% from 0.9 V down to 0.55 V across the cell.
* Each unit is split into two matched halves, one for each transconductor side,
* behind one switch, so that each side's DC current is set here and not by the
* transconductors' offset.
xcore_fixed_p tail_p vg core_fixed vss sg13_hv_nmos w=1248u l=5u ng=208 as=238.9p ad=237.1p ps=1340u pd=1327u
xcore_fixed_n tail_n vg core_fixed vss sg13_hv_nmos w=1248u l=5u ng=208 as=238.9p ad=237.1p ps=1340u pd=1327u
xcore_b0_p tail_p vg core_b0 vss sg13_hv_nmos w=96u l=5u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u
xcore_b0_n tail_n vg core_b0 vss sg13_hv_nmos w=96u l=5u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u
xcore_b1_p tail_p vg core_b1 vss sg13_hv_nmos w=192u l=5u ng=32 as=38.28p ad=36.48p ps=216.8u pd=204.2u
xcore_b1_n tail_n vg core_b1 vss sg13_hv_nmos w=192u l=5u ng=32 as=38.28p ad=36.48p ps=216.8u pd=204.2u
xcore_b2_p tail_p vg core_b2 vss sg13_hv_nmos w=384u l=5u ng=64 as=74.76p ad=72.96p ps=420.9u pd=408.3u
xcore_b2_n tail_n vg core_b2 vss sg13_hv_nmos w=384u l=5u ng=64 as=74.76p ad=72.96p ps=420.9u pd=408.3u
xcore_b3_p tail_p vg core_b3 vss sg13_hv_nmos w=768u l=5u ng=128 as=147.7p ad=145.9p ps=829.2u pd=816.6u
xcore_b3_n tail_n vg core_b3 vss sg13_hv_nmos w=768u l=5u ng=128 as=147.7p ad=145.9p ps=829.2u pd=816.6u
xcore_b4_p tail_p vg core_b4 vss sg13_hv_nmos w=1536u l=5u ng=256 as=293.6p ad=291.8p ps=1646u pd=1633u
xcore_b4_n tail_n vg core_b4 vss sg13_hv_nmos w=1536u l=5u ng=256 as=293.6p ad=291.8p ps=1646u pd=1633u

* replica current cells, 4 fingers a unit
xrep_fixed tail_rep vg rep_fixed vss sg13_hv_nmos w=312u l=5u ng=52 as=61.08p ad=59.28p ps=344.4u pd=331.8u
xrep_b0 tail_rep vg rep_b0 vss sg13_hv_nmos w=24u l=5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xrep_b1 tail_rep vg rep_b1 vss sg13_hv_nmos w=48u l=5u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
xrep_b2 tail_rep vg rep_b2 vss sg13_hv_nmos w=96u l=5u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u
xrep_b3 tail_rep vg rep_b3 vss sg13_hv_nmos w=192u l=5u ng=32 as=38.28p ad=36.48p ps=216.8u pd=204.2u
xrep_b4 tail_rep vg rep_b4 vss sg13_hv_nmos w=384u l=5u ng=64 as=74.76p ad=72.96p ps=420.9u pd=408.3u

* core fixed part switch
* The fixed 13 units bypass the enable switch, so the core carries about half
* its final tail through ramp and search. Its load drop then holds the quad's
* V_CE near its final value, where an idle core would leave the quad's
* emitters to float up and put over 1.5 V across it.
xswitch_core_fixed core_fixed vdd_lv vss vss sg13_lv_nmos w=832u l=0.13u ng=208 as=159.3p ad=158.1p ps=919.6u pd=911u
* core code switches
* 4u fingers, 16 to a core unit, drop about 3 mV at every code
xswitch_core_b0 core_b0 code0 core_common vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xswitch_core_b1 core_b1 code1 core_common vss sg13_lv_nmos w=128u l=0.13u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u
xswitch_core_b2 core_b2 code2 core_common vss sg13_lv_nmos w=256u l=0.13u ng=64 as=49.84p ad=48.64p ps=288.9u pd=280.3u
xswitch_core_b3 core_b3 code3 core_common vss sg13_lv_nmos w=512u l=0.13u ng=128 as=98.48p ad=97.28p ps=569.2u pd=560.6u
xswitch_core_b4 core_b4 code4 core_common vss sg13_lv_nmos w=1024u l=0.13u ng=256 as=195.8p ad=194.6p ps=1130u pd=1121u

* core enable switch
* 2048u drops 5 mV with all 31 code units on
xenable core_common en vss vss sg13_lv_nmos w=2048u l=0.13u ng=512 as=390.3p ad=389.1p ps=2251u pd=2243u

* enable pull-up
* Lift the core's sources to vdd_lv while disabled, so that the enable
* switch leaks from vdd_lv and not from the tail (1.4 uA at ff and 85 C).
xpullup core_common en vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=2.68u ps=2.68u

* replica fixed part switch, bypassing the enable path as the core's does
xswitch_rep_fixed rep_fixed vdd_lv vss vss sg13_lv_nmos w=104u l=0.13u ng=26 as=20.96p ad=19.76p ps=122.5u pd=113.9u
* replica code switches, two 4u fingers a unit
xswitch_rep_b0 rep_b0 code0 rep_common vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xswitch_rep_b1 rep_b1 code1 rep_common vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xswitch_rep_b2 rep_b2 code2 rep_common vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xswitch_rep_b3 rep_b3 code3 rep_common vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xswitch_rep_b4 rep_b4 code4 rep_common vss sg13_lv_nmos w=128u l=0.13u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u

* replica enable switch, always on
* an eighth of the core's, so that the replica sees the same drop
xenable_rep rep_common vdd_lv vss vss sg13_lv_nmos w=256u l=0.13u ng=64 as=49.84p ad=48.64p ps=288.9u pd=280.3u

* common-mode tail damping
* In common mode the core's transconductors are followers into this DAC's
* drain capacitance, which makes the RF bases regenerative. 4.5 ohm of rsil to
* vss behind 4 pF on each tail makes their emitter load resistive from a few
* GHz up; the 1 pF bridge holds the two tails together for the differential
* RF, so the dampers carry common-mode current only and no DC. 15 ohm left the
* two-port active at fast_cold.
xrdamp_p tail_p damp_p vss rsil w=4e-6 l=1.28e-6
xcdamp_p damp_p vss cap_cmim w=51.6e-6 l=51.6e-6
xrdamp_n tail_n damp_n vss rsil w=4e-6 l=1.28e-6
xcdamp_n damp_n vss cap_cmim w=51.6e-6 l=51.6e-6

* estimated wire loads
cw_tail_p tail_p vss 30f
cw_tail_n tail_n vss 30f
cw_tail_rep tail_rep vss 20f
cw_vg vg vss 40f
cw_core_common core_common vss 30f
cw_rep_common rep_common vss 10f
cw_code4 code4 vss 25f
cw_code3 code3 vss 20f
cw_code2 code2 vss 15f
cw_code1 code1 vss 12f
cw_code0 code0 vss 10f
cw_en en vss 40f
cw_damp_p damp_p vss 10f
cw_damp_n damp_n vss 10f

.ends tail_dac
