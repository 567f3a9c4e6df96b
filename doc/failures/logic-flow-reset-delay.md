# Logic flow: reset port without an input delay

The first timing run of the routed logic printed "There is 1 input port missing set_input_delay" for rst_n in check_setup, at both corners.

## Cause

The reset was bounded by `set_max_delay 5.0 -from [get_ports rst_n]` alone. The bound was timed, but the port had no clock, and flow/run.py treats every check_setup warning as incomplete timing.

## Fix

flow/constraint.sdc gives rst_n an input delay of 0 against clk ahead of the bound, so the 5 ns counts from the clock edge at the port. The reset's recovery path is now the worst setup path, at 4.28 ns of slack at the slow corner.
