# Mixer core: output node above its capacitance budget

With 200 ohm loads, 4 mA of tail and followers of Nx 8, each core output node came to 47 fF at tt against the 35 fF budget. Core and buffer gave 6.7 dB at tt and 3.2 dB at slow_hot, with an ideal tail and bench bias.

## Cause

The follower's input alone was 23 fF: its C_bc of 8 fF and a diffusion capacitance that the emitter load divides only by about gm times 45 ohm at 12 GHz. The quad, the loads and the wiring estimate made up the rest. A follower of Nx 4 cut the node to 38 fF but raised the buffer's output resistance enough to lose more than it gained.

## Fix

The fallback of the plan: R_L and R_E halved (100 ohm and 19 ohm a side) and the tail doubled to 8 mA, so that the load drop and I_tail R_E stay as they were. The DAC unit doubled to 0.33 mA, the replica load became 400 ohm at 1 mA, and the followers run at 5 mA. The node is now 46 to 57 fF, but the pole sits at 23 GHz at slow_hot and 33 GHz at tt (core_pole), and the same bench gave 7.3 dB at tt and 4.9 dB at slow_hot before the bias block was in place.
