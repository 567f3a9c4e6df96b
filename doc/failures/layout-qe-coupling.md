# Layout: quad-emitter nodes coupled bar to bar

The core that passed sign-off extracted 32.9 fF on qe_p and 33.1 fF on qe_n, of which 16.5 fF went to vss and 11.7 fF from one node to the other. The differential RF current from the transconductors sees that coupling twice. Runs on a schematic copy put the cost at 0.46 dB of gain at tt and 0.82 dB at slow_hot against 6 fF a node, 0.31 and 0.56 dB of it from the coupling alone, and slow_hot sets the gain spread.

Cause: the two qe bars ran side by side on Metal3, 1.6 um apart, along the whole 52 um transconductor row. Each net also came down from the quad on two straps of Metal1 and Metal2, an outer one from rows 1 and 2 and an inner one from rows 3 and 4, 0.5 um apart for 18 um on each side, and every strap passed under both bars. Magic charges side coupling on one metal as 29 to 53 aF for each um of length, divided by the spacing in um, out to 8 um, so these parallel runs made most of the 11.7 fF. The 16.5 fF to vss followed the length of wire, two straps a net on two metals, bands 1.25 um tall on Metal1 and Metal2, and the 52 um bars.

Fix:

| Part | Before | After |
|---|---|---|
| qe bars | both Metal3, 0.6 um wide, 1.6 um apart, full row | qe_n on Metal5 at y 1.5 to 1.8 and qe_p on Metal3 at y 3.4 to 3.7, over the transconductor cells, 0.3 um wide, each as long as its own landings |
| quad straps | two a net beside the quad, Metal1 and Metal2, 0.5 um apart | one a net in a channel between the quad columns, qe_p on Metal2 and qe_n on Metal4, 2.1 um apart; each takes the upper pair of one column and the lower pair of the other, so they cross once, between rows 2 and 3 |
| quad columns | x = ±3.55 | x = ±4.55, for the channel; the shield rails stop 0.5 um short of the Metal4 strap, each half tied to its own substrate tie |
| quad height | bottom row at y 15.5 | bottom row at y 8.0, 0.44 um above the transconductor cells, since the bars now lie over the cells |
| emitter bands | Metal1 and Metal2, 1.25 um tall, out to the straps | Metal2 alone, 0.3 um tall, in to the channel, each through two via levels of two cuts (a stack to Metal4, or a Metal3 bridge onto the Metal2 strap) |
| collector risers | 1.95 um Metal1 and a Metal2 patch up to y 8 | 0.3 um Metal1 to the bar, one cut a level |
| transconductor emitter band | top at the emitter's top | 0.3 um lower, away from the collector strip |

The equal via levels in every band matter more than they look. Extraction gives capacitance only, and a schematic trial at tt with 9 ohm more in the qe_n devices' emitters alone, which is what a Metal4 strap with stacks against a Metal2 strap without them would give, cut the LO feedthrough to 36 dB (30 dB with 18 ohm). With the same 9 ohm in all eight emitters it stayed at the trial's numerical floor.

Result: 11.78 fF on qe_p and 11.76 fF on qe_n (7.1 and 6.9 fF of it to vss) and 0.59 fF between them. About 4.3 fF of each node is the devices' own metal, the quad emitters' 0.78 fF each and the transconductor collectors' 0.29 fF each, which no wiring change reaches. The IF, RF and LO nodes stay within their budgets (9.60, 7.60 and 7.69 fF at most), the net LO-to-IF coupling is 0.014 fF, the feedthrough is 57.8 dB or more at every corner, and the emitter paths rise to at most 0.827 ohm.

That redraw was sized for capacitance alone: 0.3 um straps, bars, bands and risers, one or two cuts a level. Against section 2.15 of the SG13G2 process specification (0.6 mA on Metal2 to Metal5 up to 0.3 um and 2 mA per um above, 0.36 mA on Metal1 up to 0.36 um and 1 mA per um above, 0.4 mA a via cut, for 11 years at 105 C) and the fast_cold currents (5.35 mA a side, 2.7 mA a quad instance, 1.34 mA a transconductor), the lower strap stretches carried 892 % of their limit, the bands, bars and joints 450 %, and the risers 370 %. The same check found the IF wiring over as well: the 0.3 um IF lines and their single-cut stacks at 2.7 mA, the 0.5 um IF bars, the load taps and links at 1.8 mA, the vdd rail's Metal1 and four of the replica's strips. The 0.3 um draw was therefore dropped.

## Redraw at the kit's current limits

layout/core.py now knows the width, cut count and current of every DC wire and prints the worst of each layer; `make gds` fails above the limit.

| Part | At 0.3 um | Now |
|---|---|---|
| qe straps above the lower pair | 0.3 um, Metal2 and Metal4 | 1.4 um, 2.7 mA |
| qe straps below the lower pair | 0.3 um | 2.7 um, 5.35 mA, overlapping 1.91 um on Metal2 and Metal4 |
| quad emitter bands | 0.3 um, two cuts a level | 1.4 um, two levels of 3 by 3 cuts |
| qe bars | 0.3 um, 1.6 um apart | 1.39 um where they carry 2.7 mA, 0.8 um elsewhere, 1.2 um apart |
| collector risers | 0.3 um Metal1, one cut a level | 1.4 um, 3 by 2 cuts a level |
| quad collectors and IF lines | 1.95 um Metal1, 0.4 um jog, 0.3 um Metal5, one cut a level | 2.8 um Metal1, 1.4 um jog, 1.4 um Metal5 at 1.6 um from the column centre, 9 cuts a level |
| IF bars | Metal1 and Metal2, 0.5 um | Metal2 and Metal3, 1.26 um |
| load taps and links | 0.96 and 1.6 um | 1.9 um, 4 by 3 cuts a level |

Result: every layer is within its limit (the lower straps at 99 %, the rest at 96 % or less), DRC and LVS are clean, the emitter paths stay at 0.827 ohm at most, and the feedthrough is 55.2 dB at tt, 56.5 at slow_cold, 58.6 at slow_hot and 55.0 at fast_cold. The capacitance rose: 19.88 and 20.07 fF on qe_p and qe_n, 3.40 fF between them, 17.16 fF on if_p and 8.59 fF on lo_p, all over their rows (16, 2, 10 and 8 fF).

A trial with qe_n's lower stretch on Metal4 and Metal5 in parallel, 1.4 um each, cut the coupling to 2.97 fF, but its Metal5 ran beside the if_n line alone, which left qe_n 0.32 fF nearer if_n than if_p, and the feedthrough fell to 43.6 dB at tt. The feedthrough follows the balance of qe_p against qe_n more than the coupling between them. With both lower stretches on single metals and the qe_n strap's outer edge at 1.69 um from the axis, qe_n was 0.36 fF above qe_p and the feedthrough 50.7 dB at tt (3.31 fF of coupling). At 1.89 um, qe_n was 0.95 fF above and the feedthrough 43.9 dB. At 1.49 um, drawn now, qe_n is 0.19 fF above and the feedthrough 55.2 dB, for 3.40 fF of coupling.

Still open: the IF nodes carry 5.35 mA each over the quad's 30 um height, so in this floorplan they need 2.7 um of Metal5 a node, which comes near the 10 fF budget on its own. The qe coupling comes from the lower stretches' overlap in a channel 4 um wide. Both need a floorplan change, such as a wider channel or the loads split beside the quad, not a wider wire.
