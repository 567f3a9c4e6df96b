# Inputs regenerative in common mode

On the whole macro at its calibrated code, with the DAC's own tails and both sources open, the RF port's common-mode real part was negative at a few GHz (least −38.7 Ω at 4.8 GHz at tt, −50.6 Ω at slow_cold) and the two inputs together formed an active common-mode two-port: the least eigenvalue of the Hermitian part of its impedance matrix was −248 Ω at 4.8 GHz at tt. With each LO pin to ground through 0.5 to 2.2 nH behind its DC block, a small common-mode kick started an oscillation near 22 GHz that lasted to the end of a 12 ns run, and the RF port on 3.9 nH a pin oscillated at 12.4 GHz (doc/common-mode-stability.md). The benches terminate every pin in 50 Ω to ground, 25 Ω in common mode, which hid it.

## Cause

In common mode each transconductor is a follower into the DAC's drain capacitance, so its base reads a negative resistance, and the bypass MIMs from the emitters to the tails made the emitter load more capacitive still. Its collector current passes through the quad, which is common-base for the LO's common mode, so the quad's base current, about the RF's base current, flows out of the LO pins. The RF common mode therefore drives the LO common mode with a current gain near one, and no lossless termination of the two can absorb what it gains. Damping one port alone does not cure the pair.

## Fix

Three changes, sized on the port bench and checked at the four corners and the five crossings.

| Change | Cell | Reason |
|---|---|---|
| 110 Ω from each LO pin and 1 kΩ from each RF pin to a centre node held to vss by 0.5 pF | bias | absorbs the common-mode power at both ports; the centres float at DC, so no bias level moves |
| 4.5 Ω of rsil behind 4 pF from each tail to vss | tail_dac | makes the transconductors' common-mode emitter load resistive from a few GHz up, which holds the RF port's own real part positive |
| the degeneration bypass as four 39 fF MIMs between the p and n emitters of neighbouring transconductors instead of eight 45 fF to the tails | mixer_core | the bypass then acts on the differential RF only, and its 78 fF to the virtual ground per emitter pays back the gain that the shunts take |

The LO shunts take 3 to 4 dB of LO swing and the RF shunts about 0.3 dB of RF, which the differential bypass recovers. The centres first had 2 pF each and lagged the supply ramp through the 2 k feeds, which put 1.53 V across a quad device at fast_cold, so they have 0.5 pF. A series stopper in each LO pin was tried as well and added little once the shunts were in place, so it was left out. doc/common-mode-stability.md gives the sizing runs.
