* wiring capacitance test netlist, in the form Magic's extraction takes
.subckt mixer_core vdd if_p if_n rf_p rf_n lo_p lo_n tail_p tail_n vss
X0 vdd if_p vss rsil l=5.9u w=1u
X1 vdd if_n vss rsil l=5.9u w=1u
X2 if_p lo_p qe_p vss npn13g2 le=70n we=0.9u
C0 if_p vss 4.0e-15
C1 if_p if_n 1.5f
C2 if_n vss 3.5e-15
C3 lo_p vss 2.0e-15
C4 lo_p if_p 0.25f
C5 rf_p vss 6.0e-15
C6 rf_n rf_p 0.5e-15
C7 lo_n vss 1000a
.ends mixer_core
