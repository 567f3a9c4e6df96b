# Mixer core: negative resistance at the RF bases with the bypassed degeneration

A 45 fF MIM across each degeneration unit took the spread from tt to slow_hot from 2.06 to 1.57 dB at an ideal trimmed tail. The RF port's differential real part, read by a deck of the form of benches/port_impedance.sp, then fell to -1.0 ohm at fast_cold and -4.2 ohm at fast devices with slow passives at 85 C, between 25 and 100 GHz. With 60 to 100 fF it reached -14 to -23 ohm, and one trial with the degeneration doubled stopped ngspice with a time step too small at slow_hot.

## Cause

A capacitive emitter impedance, seen through the transistor's current gain, which falls as 1/f above f_beta, appears at the base as a negative resistance. The bypass that narrows the spread is exactly that impedance.

## Fix

An rppd stopper in series with each RF port (8.3 ohm, 24 by 0.5 um). The port's least real part is now 10 to 17 ohm differential at the four corners and 8.5 ohm at the worst crossing, fast devices with slow passives (port_impedance, rows rf_port_resistance, lo_port_resistance and out_port_resistance). rsil for the stopper cost 0.09 dB of the spread, because it rises by a third at 85 C and wcs, and a larger bypass with a larger stopper gave back the compression that the bypass had bought (doc/gain-margin.md).
