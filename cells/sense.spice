* sense dividers and reference ladder

.subckt sense vdd rep_c vref sense_p sense_n ref_p ref_n vss

* supply divider, vdd/3
* One rhigh unit is w 8u l 416u, 52 squares or about 71 k at typical, so the
* divider draws 15 uA at 3.3 V. rhigh matches at 5 % um, so these 3330 um2
* give 0.087 % sigma a unit and about 0.2 LSB sigma of load drop between the
* two dividers, 16 times the first build's area.
xrs1 vdd sp1 vss rhigh w=8e-6 l=416e-6
xrs2 sp1 sense_p vss rhigh w=8e-6 l=416e-6
xrs3 sense_p vss vss rhigh w=8e-6 l=416e-6

* replica divider, rep_c/3
* same units as the supply divider so that the two ratios track
xrr1 rep_c rp1 vss rhigh w=8e-6 l=416e-6
xrr2 rp1 sense_n vss rhigh w=8e-6 l=416e-6
xrr3 sense_n vss vss rhigh w=8e-6 l=416e-6

* divider compensation
* Each unit carries about 160 fF to substrate at each end, so the middle node
* and the tap both need their own MIM capacitor, and each capacitor spans one
* unit. A step then divides by three at once when each capacitor exceeds the
* one below it by the fixed capacitance of the node between them. The middle
* node holds 0.32 pF of resistor, counted twice because the node moves by two
* thirds of a step while the top capacitor takes one third. The tap holds
* 0.32 pF of resistor, the comparator input and the wire, 0.47 pF in all.
* The MIM corners move the capacitors by 10 % but not these, so the three are
* large enough to keep that within a quarter LSB, and they hold for about
* 30 fF more or less on the tap at every corner. The supply divider gets the
* same three, so that supply steps reach both taps alike. Bottom plates face
* the driven node of each pair.
* top, 7.97 pF, the middle one plus twice the middle node's 0.32 pF
xctop_supply sp1 vdd cap_cmim w=72.83e-6 l=72.83e-6
* middle, 7.33 pF, the bottom one plus the tap's 0.47 pF
xcmiddle_supply sense_p sp1 cap_cmim w=69.83e-6 l=69.83e-6
* bottom, 6.84 pF, sets the scale, 11 fF under balance at tt so that the
* slow and fast corners sit equally far from the band
xcbottom_supply sense_p vss cap_cmim w=67.47e-6 l=67.47e-6
* the same three on the replica divider
xctop_replica rp1 rep_c cap_cmim w=72.83e-6 l=72.83e-6
xcmiddle_replica sense_n rp1 cap_cmim w=69.83e-6 l=69.83e-6
xcbottom_replica sense_n vss cap_cmim w=67.47e-6 l=67.47e-6

* reference ladder, 43.5 rhigh units of about 6.35 k, 4.3 uA from vref
* Each unit is w 4u l 18.2u, four times the first build's area. The 73 um2
* give 0.6 % sigma a unit and 0.05 LSB sigma of load drop between the taps.
* Five units between the taps give vref*5/43.5, 137.9 mV at 1.2 V, so the loop
* trips at 413.8 mV of replica drop. The divider current adds about 4.7 mV to
* the replica's drop that the core's loads do not carry, so the core trips half
* an LSB above 400 mV. The search keeps the highest code below its trip point,
* and the half LSB makes that the code whose core drop lies closest to 400 mV.
xrl01 vref rl01 vss rhigh w=4e-6 l=18.2e-6
xrl02 rl01 rl02 vss rhigh w=4e-6 l=18.2e-6
xrl03 rl02 rl03 vss rhigh w=4e-6 l=18.2e-6
xrl04 rl03 rl04 vss rhigh w=4e-6 l=18.2e-6
xrl05 rl04 ref_p vss rhigh w=4e-6 l=18.2e-6
xrl06 ref_p rl06 vss rhigh w=4e-6 l=18.2e-6
xrl07 rl06 rl07 vss rhigh w=4e-6 l=18.2e-6
xrl08 rl07 rl08 vss rhigh w=4e-6 l=18.2e-6
xrl09 rl08 rl09 vss rhigh w=4e-6 l=18.2e-6
xrl10 rl09 ref_n vss rhigh w=4e-6 l=18.2e-6
xrl11 ref_n rl11 vss rhigh w=4e-6 l=18.2e-6
xrl12 rl11 rl12 vss rhigh w=4e-6 l=18.2e-6
xrl13 rl12 rl13 vss rhigh w=4e-6 l=18.2e-6
xrl14 rl13 rl14 vss rhigh w=4e-6 l=18.2e-6
xrl15 rl14 rl15 vss rhigh w=4e-6 l=18.2e-6
xrl16 rl15 rl16 vss rhigh w=4e-6 l=18.2e-6
xrl17 rl16 rl17 vss rhigh w=4e-6 l=18.2e-6
xrl18 rl17 rl18 vss rhigh w=4e-6 l=18.2e-6
xrl19 rl18 rl19 vss rhigh w=4e-6 l=18.2e-6
xrl20 rl19 rl20 vss rhigh w=4e-6 l=18.2e-6
xrl21 rl20 rl21 vss rhigh w=4e-6 l=18.2e-6
xrl22 rl21 rl22 vss rhigh w=4e-6 l=18.2e-6
xrl23 rl22 rl23 vss rhigh w=4e-6 l=18.2e-6
xrl24 rl23 rl24 vss rhigh w=4e-6 l=18.2e-6
xrl25 rl24 rl25 vss rhigh w=4e-6 l=18.2e-6
xrl26 rl25 rl26 vss rhigh w=4e-6 l=18.2e-6
xrl27 rl26 rl27 vss rhigh w=4e-6 l=18.2e-6
xrl28 rl27 rl28 vss rhigh w=4e-6 l=18.2e-6
xrl29 rl28 rl29 vss rhigh w=4e-6 l=18.2e-6
xrl30 rl29 rl30 vss rhigh w=4e-6 l=18.2e-6
xrl31 rl30 rl31 vss rhigh w=4e-6 l=18.2e-6
xrl32 rl31 rl32 vss rhigh w=4e-6 l=18.2e-6
xrl33 rl32 rl33 vss rhigh w=4e-6 l=18.2e-6
xrl34 rl33 rl34 vss rhigh w=4e-6 l=18.2e-6
xrl35 rl34 rl35 vss rhigh w=4e-6 l=18.2e-6
xrl36 rl35 rl36 vss rhigh w=4e-6 l=18.2e-6
xrl37 rl36 rl37 vss rhigh w=4e-6 l=18.2e-6
xrl38 rl37 rl38 vss rhigh w=4e-6 l=18.2e-6
xrl39 rl38 rl39 vss rhigh w=4e-6 l=18.2e-6
xrl40 rl39 rl40 vss rhigh w=4e-6 l=18.2e-6
xrl41 rl40 rl41 vss rhigh w=4e-6 l=18.2e-6
xrl42 rl41 rl42 vss rhigh w=4e-6 l=18.2e-6
xrl43 rl42 rl43 vss rhigh w=4e-6 l=18.2e-6
* the last unit is half length, for the 43.5
xrl44 rl43 vss vss rhigh w=4e-6 l=9.1e-6

* estimated wire loads
cw_sense_p sense_p vss 5f
cw_sense_n sense_n vss 5f
cw_ref_p ref_p vss 3f
cw_ref_n ref_n vss 3f

.ends sense
