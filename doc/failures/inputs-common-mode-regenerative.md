# Inputs regenerative in common mode

On the whole macro at its calibrated code, with the DAC's own tails and both sources open, the RF port's common-mode real part was negative from about 4 to 14 GHz (least −21.5 Ω at 5.6 GHz at tt) and the two inputs together formed an active common-mode two-port: the least eigenvalue of the Hermitian part of its impedance matrix was −196 Ω at 5 GHz. With each LO pin to ground through 0.5 to 2.2 nH behind its DC block, a small common-mode kick started an oscillation near 22 GHz that lasted to the end of a 12 ns run, and the RF port on 3.9 nH a pin oscillated at 12.4 GHz (doc/common-mode-stability.md). The benches terminate every pin in 50 Ω to ground, 25 Ω in common mode, which hid it.

## Cause

In common mode each transconductor is a follower into the DAC's drain capacitance, so its base reads a negative resistance, and the bypass MIMs from the emitters to the tails made the emitter load more capacitive still. Its collector current passes through the quad, which is common-base for the LO's common mode, so the quad's base current, about the RF's base current, flows out of the LO pins. The RF common mode therefore drives the LO common mode with a current gain near one, and no lossless termination of the two can absorb what it gains. Damping one port alone does not cure the pair.

## Fix

Three changes, sized on the port bench at the four corners and the five crossings.

| Change | Cell | Reason |
|---|---|---|
| 100 Ω from each LO pin and 1.2 kΩ from each RF pin to a centre node held to vss by 2 pF | bias | absorbs the common-mode power at both ports; the centres float at DC, so no bias level moves |
| 10 Ω of rsil behind 2 pF from each tail to vss | tail_dac | makes the transconductors' common-mode emitter load resistive from a few GHz up, which holds the RF port's own real part positive |
| the degeneration bypass as four 42 fF MIMs between the p and n emitters of neighbouring transconductors instead of eight 45 fF to the tails | mixer_core | the bypass then acts on the differential RF only, and its 84 fF to the virtual ground per emitter pays back the gain that the shunts take |

The LO shunts take about 3 dB of LO swing and the RF shunts about 0.2 dB of RF, which the larger differential bypass more than recovers at 42 GHz and recovers at the band's far edge. A series stopper in each LO pin was tried as well and added little once the shunts were in place, so it was left out.
