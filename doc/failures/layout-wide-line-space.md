# Layout: quad joints too close beside wide Metal2

Each qe_p band of the quad reaches its Metal2 strap over a Metal3 bridge, across a gap in the Metal2 that makes its current pass two via levels, as a qe_n band's does. The gap was 0.21 um, M2.b's plain space. The band is 1.4 um tall and the strap 1.0 or 2.0 um wide, so both lines are wider than 0.39 um and run side by side for 1.4 um, and M2.e asks 0.24 um there. The core broke M2.e at four places, (2.105, 8.0), (2.105, 15.46), (-2.105, 23.82) and (-2.105, 31.22), one a qe_p joint.

Cause: the gap was sized to M2.b alone, and the kit's KLayout deck, which signoff runs, passed it. The deck checks Mn.e between the layer and a copy cut down to its wide parts; where the near line is wide too it stands in that copy, and the pair is not reported. Two lines taken out into layers of their own report the space.

Fix: the gap is 0.24 um (JOINT_GAP in layout/core.py). The Metal3 bridge is 0.03 um longer. In `signoff run signoff/core.toml --only pex` on the drawings of commits caf3ee9 and 7306d78, no extracted capacitor of mixer_core moved by more than 0.002 fF, and core_feedthrough at tt (`signoff sim`, extracted) read 55.244 dB on the latter, where the CI run of commit 7bffc0a gave 55.2 dB. layout/kit.py now checks M1.e, M1.f, Mn.e and Mn.f on each drawn cell as the manual words them, and `make gds` fails on a place that breaks one; the fault quad_joint_narrow_gap plants the old gap.
