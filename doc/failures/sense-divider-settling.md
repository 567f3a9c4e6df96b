# Sense dividers: rep_c/3 slower than a trial

The first decision after a code change comes 50 ns later. With the comparator on it, the rep_c/3 tap of the first build took 52.8 ns to reach a quarter LSB after an ideal 0.4 V step of rep_c, and 56.8 ns (tt) to 71.0 ns (slow_cold) after a 16 LSB step of the tail DAC, against 31 to 33 ns for the replica node. Divider units of four times the area made it 68.5 and 71.8 ns at tt.

## Cause

The tap sees 48 k (a third of the divider's 222 k in parallel with two thirds) into the comparator's 147 fF input, a time constant near 10 ns, and the resistors' own capacitance grows with their area.

## First fix, and why it was not enough

On rppd dividers, a MIM pair of 0.94 pF across the top two units and 1.64 pF under the tap settled in about 1 ns at tt. Read against the operating point instead of the level at the end of the step, it took 50.7 ns at fast_cold. The MIM corners move the pair by 10 % but not the 0.24 pF of comparator input, wire and resistor beside it, and the resulting 24 fF left a slow tail of 0.9 % of the step. A pair of 2.0 pF and 3.74 pF then settled in 2.4 to 2.6 ns at the four corners. The rppd dividers were later dropped, since the specification asks for rhigh dividers.

## Fix

The rhigh units that match well enough (w 8u l 416u) carry 160 fF to substrate at each end. That puts 0.32 pF on the middle node of each divider, which one capacitor across the top two units leaves to charge through the resistors, and 0.47 pF on the tap. Each divider therefore has a capacitor across every unit, 7.97 pF on top, 7.33 pF in the middle and 6.84 pF from the tap to vss. Each exceeds the one below it by the fixed capacitance of the node between them, twice that for the middle node, so a step divides by three at once.

The MIM corners leave about 50 fF out of balance at the tap and 60 fF at the middle node, and the capacitors are large enough to keep that within the band. trim_offset prints divider_settle_ns against the operating point, 5.2 to 5.8 ns at the four corners, and its row divider_settle holds it to 10 ns. The capacitors hold for 30 fF more or less on the tap at every corner. Larger capacitors would cost settling time, because rep_c now sees 400 Ω into about 2.8 pF.
