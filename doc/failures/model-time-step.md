# Model: gain off by 0.02 dB at a 0.25 ps step

With the IF pole at 10 to 25 GHz, the model's small-signal gain came out 0.012 to 0.023 dB below the value computed from its equations at a 0.25 ps largest step, both with trapezoidal and with Gear integration. With the poles far above the tones it agreed within 0.002 dB.

## Cause

The error came from the time step. It fell with the square of the step, to 0.004 dB at 0.1 ps, while a reltol of 1e-5 at 0.25 ps cut it only to a third.

## Fix

measure/model.py runs at a 0.1 ps largest step. The sweep of 112 points then takes about 7 s on one core, and the tests hold the gain to the equations within 0.02 dB.
