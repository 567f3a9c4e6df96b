# Attempts: wiring capacitance of the drawn core

The rows wiring_if (each IF node at most 10 fF), wiring_rf_lo (each RF and LO node at most 8 fF), wiring_qe (each quad-emitter node at most 16 fF) and wiring_qe_coupling (qe_p to qe_n at most 2 fF) of signoff/core.toml hold the extracted capacitance of the drawn mixer_core, so that the gain rows keep their margin. Five drawings were extracted; every figure here is from the extracted layout. Capacitances are from `signoff extract signoff/core.toml mixer_core` and `python3 -m measure.wiring`, gains from the convert bench. Attempts 1 and 2 were never committed, attempt 3 is the drawing of commit 0682360 and attempt 4 that of commit 2e83b5a and later, whose gains are from the CI run of commit c220a18.

| Attempt | Wiring | if_p, if_n (fF) | rf_p, rf_n, lo_p, lo_n (fF) | qe_p, qe_n (fF) | qe_p to qe_n (fF) | DC current density | Extracted gain tt, slow_hot (dB) |
|---|---|---|---|---|---|---|---|
| 1 | qe bars side by side on Metal3 along the transconductor row | 9.62, 9.30 | 7.57, 7.36, 7.94, 7.38 | 32.9, 33.1 | 11.7 | not checked | 7.62, 5.51 (code 9, 405.6 mV) |
| 2 | 0.3 um qe bars and straps on different metals, single cuts | 9.60, 9.31 | 7.60, 7.40, 7.69, 7.10 | 11.78, 11.76 | 0.59 | over the kit's limits: 4 mA on a 0.3 um strap against 0.6 mA | not run |
| 3 | every DC wire and via within the kit's limits at fast_cold currents | 17.16, 16.58 | 7.62, 7.46, 8.59, 7.99 | 19.88, 20.07 | 3.40 | within the limits (layout/core.py checks it) | 7.75, 5.61 (code 8, 387 mV); 5.74 at slow_hot after the ladder's change (code 9) |
| 4 | as 3 at the hot currents (85 C, res bcs), IF lines, qe straps and bars and quad collector risers sized segment by segment | 14.89, 14.44 | 7.61, 7.46, 8.30, 7.69 | 17.65, 17.88 | 2.31 | within the limits at 85 C currents, 98.5 % at worst (layout/core.py checks it) | 7.87, 5.92 (code 9) |
| 5 | as 4, with a 45 fF MIM bypass across each degeneration unit and an 8.3 ohm rppd base stopper a side at the west end of the RF lines (commit 64ff04d and later); the RF nodes are now rf_p and rf_n outside the stoppers and base_p and base_n behind them | 14.89, 14.44 | rf 6.94, 6.94; base 16.24, 15.80; lo 8.30, 7.69 | 17.69, 17.82 | 2.31 | as 4 | 8.30, 6.87 (code 9), with the IF buffer drawn |

Attempt 2 met every budget but cannot be built: its straps carry up to 4 mA where the SG13G2 process specification (section 2.15, at 105 C) allows 0.6 mA, so it was dropped. Attempt 3 took fast_cold's currents. Each IF node carries the side's whole current, 5.35 mA at fast_cold, over the quad's height, which takes two 1.4 um Metal5 lines a node. Below the quad's lower pair the two 2.7 um emitter straps share a channel about 4 um wide and overlap by 1.9 um. Wider or stacked straps that cut the coupling made the quad's emitter paths unequal, and core_feedthrough fell to about 44 dB.

Attempt 4 was the drawing in the project until the bypass and the stoppers were added, and attempt 5 is the drawing now. Electromigration acts at high temperature, so it sizes the wiring for the highest current at 85 C, where the fastest rsil gives 7.88 mA of trimmed tail, against fast_cold's 10.7 mA at -20 C. Each segment of an IF line or strap carries one quad instance's 1.97 mA for each instance on the commoner LO net that it serves, so the IF lines are 1.0 um wide, the straps 1.0 um down to the first emitter of their lower pair and 2.0 um below it, and the two lower stretches overlap by 0.51 um. Every row improved, and core_feedthrough rose to 56.3 dB at its worst corner (fast_cold) from 55.0. On this drawing convert gives 7.87 dB at tt and 5.92 dB at slow_hot (after the ladder's change described in doc/gain-margin.md), 1.94 dB apart.

The rows stand in signoff/pending. Meeting them needs a new floorplan, for example the loads split beside the quad so that the IF lines are short, and a wider strap channel between the quad's columns. The gain and isolation rows, which these budgets protect, are judged on the drawn core directly and hold.

Attempt 5 leaves the IF and qe wiring of attempt 4 as it was. The stoppers add a second RF node a side: the port node outside the stopper holds 6.94 fF and the base node behind it 16.24 fF, of which the stopper's 24 um inner pad and the Metal2 over it, the 8 um of base line that reaches it past the west substrate tie, and 2.5 fF across the stopper to the port node are new. The row wiring_rf_lo now takes the largest of rf_p, rf_n, base_p, base_n, lo_p and lo_n, so that the stopper does not hide the base node. The base nodes cost level and not spread: with the stoppers, the gain fell about 0.5 dB at every corner against the same core with ideal stoppers of the same value (doc/gain-margin.md).

