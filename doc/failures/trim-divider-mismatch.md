# Sense dividers: trip point off by more than 1 LSB over mismatch

The rhigh sense dividers of the first build (units w 2u l 104u) left eight of 20 fixed-seed samples of trim_offset at tt outside 1 LSB of load drop, with 1.01 LSB σ. Units of four times the area (w 4u l 210u) left one, sample 8 at −1.08 LSB.

## Cause

rhigh matches at 5 % µm, so the four-times units still left 0.42 LSB σ from the dividers, and the comparator adds about 0.37 LSB σ in drop, three times its 2 mV input offset. In sample 8 of that run the dividers gave −0.58 LSB and the comparator −0.50 LSB.

## Steps

| Step | Divider share (σ) | Worst of 20 | Outcome |
|---|---|---|---|
| rhigh w 2u l 104u, first build | 0.76 LSB | −1.69 LSB | 8 samples out |
| rhigh w 4u l 210u | 0.42 LSB | −1.08 LSB | 1 sample out |
| rppd w 1.2u l 335u with MIM pairs | 0.195 LSB | −0.91 LSB | met, dropped because the specification asks for rhigh dividers |
| rhigh w 8u l 416u with three MIM each | 0.21 LSB | +1.005 LSB | 1 sample out, the comparator's +1.03 LSB |
| the same with ladder units w 4u l 18.2u | 0.21 LSB | +0.87 LSB | met |
| rhigh w 11.3u l 588u, capacitors doubled | about 0.15 LSB | not run | divider_settle 10.2 to 11.0 ns, over the row |

The rppd step used half the area of the four-times rhigh unit, since rppd matches at 1.5 % µm. It met the row but does not meet the specification, which asks for matched rhigh dividers.

## Fix

The divider units are rhigh, w 8u l 416u at 71 k, sixteen times the first build's area. That brings the dividers' share to 0.21 LSB σ, the same as the rppd units. The larger units carry 160 fF to substrate at each end, so each divider now has a MIM capacitor across every unit (doc/failures/sense-divider-settling.md).

With the first build's ladder, sample 8 of the new draws still tripped at +1.005 LSB. The comparator alone gave +1.03 LSB there and the ladder +0.26 LSB, while the dividers gave −0.29 LSB. The ladder units are therefore four times larger too (w 4u l 18.2u), which halves the ladder's share to 0.05 LSB σ in every sample without changing the draws. All 20 samples now lie between −0.66 and +0.87 LSB, with 0.45 LSB σ.

Sample 8 holds only because its dividers' draw opposes the comparator's, so the row stays sensitive to the draws. Divider units larger than sixteen times do not fit, because their capacitance pushes the tap's settling past 10 ns. The comparator's offset is the lever that remains. See doc/trim-accuracy.md.
