# Comparator: overload recovery longer than a trial

In the first run of the whole circuit at tt the search kept the MSB and ended on code 16 (492 mV of replica drop, best code 10). The comparator passed its own trip, kickback and decision benches.

## Cause

After the 16 LSB trial the preamplifier had to swing from a full negative overload to a small positive input. Its first two stages drove large, long input devices of the next stage from 4.9 k and 15.6 k loads, and the chain took 52 ns from the code change to cross zero at its last stage. The logic reads the decision that the comparator latched 40 ns after the code change, so the MSB was judged on the old input. The block benches hold their inputs still before each decision, so they could not see it.

## Fix

The first stage runs at 60 uA a pair with loads and degeneration scaled down to keep its drops, the second and third stages at 100 uA with their loads scaled the same way, and the second stage's input devices are 40u x 4u instead of 40u x 8u. The last stage now crosses zero 30 ns after a code change at tt. Trip error stays within 1.12 mV over the four corners, offset sigma is 1.99 mV over 30 samples and power 0.78 mW at fast_cold. The calibrate bench, which runs the loop, is the run that covers this case.
