# Layout: buffer tail buses coupled out_p to out_n

The first if_buffer that passed DRC and LVS extracted 32.5 fF between out_p and out_n, against 70 fF from each out node to vss. A differential signal sees that coupling twice, so it loaded each output about as much as the MIM's bottom plate does.

Cause: each tail row carried its two drain buses over the fingers, 2.35 um tall each and 0.3 um apart, the own side's on Metal2 to Metal4 and the other side's on Metal2 and Metal3, along the row's 37 um. Side coupling across 0.3 um on two and three metals in two rows made most of the 32.5 fF.

Fix: the buses are 1.6 um tall, which still carries the 4.2 and 4.6 mA of a row's drains at 66 % and 48 % of the kit's limit on their metals, and 1.8 um apart. Each drain strip reaches its bus through 3 Via1 cuts in place of 5.

Result: 9.5 fF between out_p and out_n, and out_p and out_n at 103.5 and 102.9 fF in all.
