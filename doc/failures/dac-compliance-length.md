# Tail DAC: compliance of short hv devices

A mirror of sg13_hv_nmos at 2 µm length lost 1.6% of its current between 0.9 V and 0.55 V across the cell, against 1%. Widening the device to lower its overdrive did not help.

## Cause

The loss comes from the hv device's output conductance, not from its saturation voltage, and it falls only slowly with length. With the switches in place the sweep lost 1.1% at 3 µm and 0.8% at 4 µm.

## Fix

The current cells use fingers of 6 µm by 5 µm, 32 to a core unit of 0.33 mA and 4 to a replica unit. Each core unit is drawn as two halves of 16 fingers, one for each transconductor side. The loss at code 31 is 0.70 to 0.72% over the four corners, with about 8 mV dropped in the code and enable switches. The core's hv devices hold 1,408 fingers, about 42,000 µm² of gate, and the replica's 176 fingers, about 5,300 µm².
