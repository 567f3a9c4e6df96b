# Comparator: kickback bench stopped at slow_hot

The kickback bench stopped at slow_hot with "Timestep too small" at 127 ns, reported on the branch of the logic supply.

## Cause

The trapezoidal integration failed on a fast latch edge with the kit's MOS models at slow_hot.

## Fix

The comparator benches set `.option method=gear reltol=1e-4`, and the kickback bench then runs at every corner.
