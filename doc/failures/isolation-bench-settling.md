# Isolation bench: LO measured before the core had settled

The isolation bench raised en at 30 ns and started the LO at 60 ns, to keep its 20 mismatch samples short. A run that recorded the load drop showed 214 mV at 60 ns and 258 mV at 66 ns, where the spectrum was taken, against a final 403 mV at tt; the drop comes within 0.5 % only at about 150 ns. The nominal sample read 61.6 dB, against 60.9 dB with the LO from 253 ns.

## Cause

The DAC's gate reference, vg_dac, charges its large gate load through the rppd reference after the supply ramp, so the core's tail rises over about 100 ns after the ramp. The bench's timing had been chosen for run time, not checked against the tail.

## Fix

The LO starts at 150 ns (benches/isolation.sp). Each sample now simulates 157 ns instead of 67 ns.
