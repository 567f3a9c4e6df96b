# Layout: TopMetal1 space of the differential bypass

The first draw of the four differential bypass MIMs with their top plates routed south of the RF lines failed TM1.b once in mixer_core, at (12.657, -7.35).

## Cause

Each MIM's TopMetal1 bar ends on a TopVia1 over the neck of the pair's inner device. In the east half the bar runs west from the MIM over the eighth device to the seventh device's neck, and with the via in the middle of its Metal5 pad the bar's west end came 1.50 um from the top plate of the MIM over the sixth device, where TM1.b asks 1.64 um.

## Fix

The one TopVia1 of each pad sits at the pad's east end, 0.31 um in from the neck's east edge, which moves that bar's west end 0.34 um east and leaves 1.84 um. The bars in the west half run east and now end 0.34 um further east, still 5.4 um or more from the next TopMetal1. The kit's deck then reports no violation in mixer_core.
