* sense dividers and reference ladder

.subckt sense vdd rep_c vref sense_p sense_n ref_p ref_n vss

* supply divider, vdd/3
* one rhigh unit is w 2u l 104u, about 74 k at typical: 15 uA at 3.3 V
* and 0.36 % sigma of sheet resistance for each unit
xrs1 vdd sp1 vss rhigh w=2e-6 l=104e-6
xrs2 sp1 sense_p vss rhigh w=2e-6 l=104e-6
xrs3 sense_p vss vss rhigh w=2e-6 l=104e-6

* replica divider, rep_c/3
* same units as the supply divider so that the two ratios track
xrr1 rep_c rp1 vss rhigh w=2e-6 l=104e-6
xrr2 rp1 sense_n vss rhigh w=2e-6 l=104e-6
xrr3 sense_n vss vss rhigh w=2e-6 l=104e-6

* reference ladder, 44 rhigh units of about 6.5 k, 4 uA from vref
* Five units between the taps give vref*5/44, 136.4 mV at 1.2 V, so the loop
* trips at 409 mV of replica drop, half an LSB above 400 mV. The search keeps
* the highest code below its trip point, and the half LSB makes that the code
* whose drop lies closest to 400 mV. The core's drop sits about 5 mV below the
* replica's, as the divider current loads only the replica.
xrl01 vref rl01 vss rhigh w=2e-6 l=9e-6
xrl02 rl01 rl02 vss rhigh w=2e-6 l=9e-6
xrl03 rl02 rl03 vss rhigh w=2e-6 l=9e-6
xrl04 rl03 rl04 vss rhigh w=2e-6 l=9e-6
xrl05 rl04 ref_p vss rhigh w=2e-6 l=9e-6
xrl06 ref_p rl06 vss rhigh w=2e-6 l=9e-6
xrl07 rl06 rl07 vss rhigh w=2e-6 l=9e-6
xrl08 rl07 rl08 vss rhigh w=2e-6 l=9e-6
xrl09 rl08 rl09 vss rhigh w=2e-6 l=9e-6
xrl10 rl09 ref_n vss rhigh w=2e-6 l=9e-6
xrl11 ref_n rl11 vss rhigh w=2e-6 l=9e-6
xrl12 rl11 rl12 vss rhigh w=2e-6 l=9e-6
xrl13 rl12 rl13 vss rhigh w=2e-6 l=9e-6
xrl14 rl13 rl14 vss rhigh w=2e-6 l=9e-6
xrl15 rl14 rl15 vss rhigh w=2e-6 l=9e-6
xrl16 rl15 rl16 vss rhigh w=2e-6 l=9e-6
xrl17 rl16 rl17 vss rhigh w=2e-6 l=9e-6
xrl18 rl17 rl18 vss rhigh w=2e-6 l=9e-6
xrl19 rl18 rl19 vss rhigh w=2e-6 l=9e-6
xrl20 rl19 rl20 vss rhigh w=2e-6 l=9e-6
xrl21 rl20 rl21 vss rhigh w=2e-6 l=9e-6
xrl22 rl21 rl22 vss rhigh w=2e-6 l=9e-6
xrl23 rl22 rl23 vss rhigh w=2e-6 l=9e-6
xrl24 rl23 rl24 vss rhigh w=2e-6 l=9e-6
xrl25 rl24 rl25 vss rhigh w=2e-6 l=9e-6
xrl26 rl25 rl26 vss rhigh w=2e-6 l=9e-6
xrl27 rl26 rl27 vss rhigh w=2e-6 l=9e-6
xrl28 rl27 rl28 vss rhigh w=2e-6 l=9e-6
xrl29 rl28 rl29 vss rhigh w=2e-6 l=9e-6
xrl30 rl29 rl30 vss rhigh w=2e-6 l=9e-6
xrl31 rl30 rl31 vss rhigh w=2e-6 l=9e-6
xrl32 rl31 rl32 vss rhigh w=2e-6 l=9e-6
xrl33 rl32 rl33 vss rhigh w=2e-6 l=9e-6
xrl34 rl33 rl34 vss rhigh w=2e-6 l=9e-6
xrl35 rl34 rl35 vss rhigh w=2e-6 l=9e-6
xrl36 rl35 rl36 vss rhigh w=2e-6 l=9e-6
xrl37 rl36 rl37 vss rhigh w=2e-6 l=9e-6
xrl38 rl37 rl38 vss rhigh w=2e-6 l=9e-6
xrl39 rl38 rl39 vss rhigh w=2e-6 l=9e-6
xrl40 rl39 rl40 vss rhigh w=2e-6 l=9e-6
xrl41 rl40 rl41 vss rhigh w=2e-6 l=9e-6
xrl42 rl41 rl42 vss rhigh w=2e-6 l=9e-6
xrl43 rl42 rl43 vss rhigh w=2e-6 l=9e-6
xrl44 rl43 vss vss rhigh w=2e-6 l=9e-6

* estimated wire loads
cw_sense_p sense_p vss 5f
cw_sense_n sense_n vss 5f
cw_ref_p ref_p vss 3f
cw_ref_n ref_n vss 3f

.ends sense
