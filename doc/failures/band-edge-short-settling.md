# Band edge: a shorter run gave far less gain

To bring band_edge under 3 minutes a corner, it was run with the isolation bench's timing: supplies ramped in 20 ns, en raised at 30 ns and the tones started at 60 ns (`signoff sim signoff/dowqcal.toml band_edge --corner tt,slow_hot --at ramp=20e-9 --at enable_at=30e-9 --at start=60e-9 --at fine=64e-9` on commit 43ba1c4). It gave 5.54 dB at tt and 1.26 dB at slow_hot, against 6.74 and 4.20 dB with convert_fixed's timing, where the tones start at 253 ns.

## Cause

The macro has not settled 60 ns after its supplies. The runs saved only the ports, so the node that lags was not found. The bias block's references are resistor-fed and the DAC's gate reference holds tens of picofarads, which makes them the likely ones.

## Fix

band_edge keeps convert_fixed's timing through benches/lib/held_code_convert.spice and costs what convert_fixed costs. The isolation bench still starts its LO at 60 ns, so its samples are taken before the macro has settled; it was not rerun here.
