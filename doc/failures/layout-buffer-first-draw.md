# Layout: first draw of the IF buffer

Three faults of the first if_buffer drawing, each found by a check and fixed in layout/if_buffer.py.

| Check | Found | Cause | Fix |
|---|---|---|---|
| kit DRC, Cnt.b1 | contacts too close in the substrate tie under the vss bar | a tie 2.4 um tall took 7 rows of contacts at 0.18 um, and arrays of more than 4 by 4 need 0.36 um in one direction | the tie is 0.8 um tall, two rows of contacts, under the 4 um vss bar |
| kit DRC, V2.a and V2.b | Via2 shapes of the wrong size and space at both jumpers | the jumper's Metal2 to Metal5 stack filled Via2 over the bus's own Via2 array at another offset | the jumper stack starts on Metal3, where the bus already has its Via2 |
| the script's current check | 4.19 mA on a Metal5 jumper 2.0 um wide, 105 % | a row's other-side drains (10 drains, 20 fingers at 8.8 mA a follower) all pass through the jumper | the jumpers are 2.5 um wide, 84 % |

Two things outside the drawing changed with it. The benches buffer_rout, bias_levels and model_core read each follower's current as the tail device's drain current, @n.xbuffer.xmt_p.nsg13_hv_nmos[ids], which no longer exists once the tail is 84 extracted fingers with new names. They now read the follower's emitter current, @q.xbuffer.xqf_p.qnpn13g2[ie], since the follower is one device that keeps its name, and at tt both read 7.1105 mA. The planted fault follower_tail_one_finger of signoff/dowqcal.toml narrowed the n tail in cells/if_buffer.spice, which the benches no longer simulate, so it could not fail p1db_input any more. The fault follower_reference_starved lengthens the follower reference resistor of cells/bias.spice forty times instead, and p1db_input reads -22.8 dBm at tt under it against -12.9 dBm without it.
