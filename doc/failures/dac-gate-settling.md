# Tail DAC: replica settling limited by the gate bias

With the gate bias made by a diode of one core unit (0.19 mA), the replica took 90 ns at tt and 110 ns at slow_hot to settle to a quarter LSB after a 16 LSB code step, against 40 ns.

## Cause

When a replica cell's source switch closes or opens, the channel charge of its hv device is drawn from or returned to vg. The MSB's replica part moved vg by about 60 mV. The hv devices are long (5 µm), and the disabled core's devices, whose sources float, add most of the capacitance on vg. Behind the diode's 1/gm, vg recovered with a time constant of about 35 ns.

## Fix

The reference diode is four core units (64 fingers of 6 µm by 5 µm) fed with 0.70 mA at tt through rppd (w 4 µm, l 50 µm). The step now settles in 24 to 32 ns over the four corners. Three units gave 40 ns at slow_hot, and six units still took 27 ns, because the floating core sources then dominate the recovery.
