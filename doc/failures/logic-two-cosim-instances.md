# Logic: two d_cosim instances of one library

## Cause

A deck with two sar_logic instances crashed ngspice with a segmentation fault just after "Duplicate value 1 in cm_irreversible()". Both instances load the same build/logic/sar_cosim.so, and the shim that vlnggen links into it keeps its output state in static variables that every instance of the library shares. The crash was not traced further.

## Fix

Each deck holds one sar_logic instance. A bench that needs a second search runs it as a second simulation.
