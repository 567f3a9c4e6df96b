# Mixer core: quad V_CE with the core's tail off

The first convert run at tt showed 1.465 V across the quad at the end of the supply ramp, against the 1.5 V limit. At fast_cold it would have passed the limit.

## Cause

While en held the whole core DAC off, the quad carried no current. Its emitters then sat one small V_BE below the LO bias with no load drop above the collectors, so the quad saw the LO bias drop plus a V_BE, about 0.4 V more than in operation. The off-chip DC blocks on the LO inputs, charged through the 2 k base resistors during the 100 ns ramp, pulled the bases a further 0.2 V low.

## Fix

The DAC's fixed 13 units of the core now bypass the enable switch, so the core carries about half its final tail from the ramp on; the replica's fixed part bypasses its enable path in the same way, so the two stay in ratio. The LO bias drop was cut from 0.55 V to 0.51 V at tt. A first attempt with a 5 k bleed from the tail kept only 0.2 mA in the core and left the quad close to the limit, so it was removed. convert now reports at most 1.40 V at tt, 1.43 V at slow_cold and 1.44 V at fast_cold, over the whole run.
