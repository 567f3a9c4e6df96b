# Isolation: LO leak from the transconductors' mismatch

The isolation bench gave 21.7 dB in the worst of its 20 fixed-seed samples at tt, against 30 dB; six samples fell below 30 dB and the median was 33.4 dB.

## Cause

Runs of the circuit with the code held at 11 and the LO alone, with and without the kit's HBT mismatch, gave 28.7 to 38 dB with it and 58 to 73 dB without, so the HBTs' mismatch dominates. In those runs the LO at the core's output follows the DC imbalance of the two transconductor sides, (4/pi) times the imbalance times R_L: 108 uA gave 11 mV and 30 uA gave 3.9 mV. The kit draws each instance's area with a sigma of 10 %, which leaves a sigma near 1.3 mV of pair offset with eight instances a side, as planned; the quad's C_bc mismatch adds a feedthrough of about the same size in quadrature. Against the plan's estimate, the 8 mA design with its 33 GHz output pole passes 30 GHz with little loss, so the same offset reaches the load 3 to 5 dB stronger. The median shows a sigma near 30 dB, so the worst of 20 samples lands near 23 dB.

## Fix

None yet; the row stands in signoff/pending with its best figure. Sixteen instances a side would gain 3 dB and cost about 0.7 dB of gain at 42 GHz through the larger input capacitance, which slow_hot cannot spare, so the next step needs a change that lowers the leak without the gain: more instances with a lower-capacitance input, a smaller quad C_bc, or an IF response that falls between 12 and 30 GHz.
