# Layout: wiring capacitance over budget

The first core draw that passed DRC and LVS extracted 22 fF on each IF node, 15 to 16 fF on each RF node and 13 to 14 fF on each LO node, against 10, 8 and 8 fF.

Cause: Magic's IHP rules charge every edge with fringe capacitance (about 30 to 40 aF per um) and see coupling up to 8 um away (sidehalo 8), so a node's capacitance follows its total edge length and any overlap of other metal, not its width. The draw spent edges freely:

| Node | What cost most | Fix |
|---|---|---|
| IF | a via stack from Metal1 to Metal5 at every load string, a Metal4 shield under the whole LO channel, IF port lines 45 um north over the loads | one stack per IF line onto two bars under the loads; shields only where an IF line crosses an LO line, tied by Metal4 rails beside the LO lines; ports on the bars' ends; one cut a level at the collector stacks |
| RF | Metal3 lines over 4.5 um wide emitter legs, Metal2 stubs and Via2 pads at every base, lines 0.8 um apart | lines on Metal2 2 um apart, Metal1 base stubs 0.6 um wide, the emitter leg narrowed to 1.6 um south of the devices, emitter band kept 0.56 um from the base strip, each line only as far east as its last base |
| LO | lines extended west for symmetry, straps far from the quad, lines in mid-channel | lines from the westmost base to the east, straps beside the quad, lines over the cells' outer rings 4.9 um apart, channels 0.8 um |

Result: 9.6 and 9.3 fF on if_p and if_n, 7.6 and 7.4 fF on rf_p and rf_n, 7.9 and 7.4 fF on lo_p and lo_n. The narrow leg raises each emitter path from about 0.55 to 0.8 ohm, still under the 1 ohm of DR12.
