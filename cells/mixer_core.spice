* mixer core

.subckt mixer_core vdd if_p if_n rf_p rf_n lo_p lo_n tail vss

* loads, 100 ohm a side
* every rsil in the core and replica is one unit, w 1u l 5.9u, 50 ohm, so that
* load and degeneration track. Three strings of six units share up to 5.5 mA,
* within the 2 mA rating of each string, and keep the load's own capacitance low.
xrlpa1 vdd lpa1 vss rsil w=1e-6 l=5.9e-6
xrlpa2 lpa1 lpa2 vss rsil w=1e-6 l=5.9e-6
xrlpa3 lpa2 lpa3 vss rsil w=1e-6 l=5.9e-6
xrlpa4 lpa3 lpa4 vss rsil w=1e-6 l=5.9e-6
xrlpa5 lpa4 lpa5 vss rsil w=1e-6 l=5.9e-6
xrlpa6 lpa5 if_p vss rsil w=1e-6 l=5.9e-6
xrlpb1 vdd lpb1 vss rsil w=1e-6 l=5.9e-6
xrlpb2 lpb1 lpb2 vss rsil w=1e-6 l=5.9e-6
xrlpb3 lpb2 lpb3 vss rsil w=1e-6 l=5.9e-6
xrlpb4 lpb3 lpb4 vss rsil w=1e-6 l=5.9e-6
xrlpb5 lpb4 lpb5 vss rsil w=1e-6 l=5.9e-6
xrlpb6 lpb5 if_p vss rsil w=1e-6 l=5.9e-6
xrlpc1 vdd lpc1 vss rsil w=1e-6 l=5.9e-6
xrlpc2 lpc1 lpc2 vss rsil w=1e-6 l=5.9e-6
xrlpc3 lpc2 lpc3 vss rsil w=1e-6 l=5.9e-6
xrlpc4 lpc3 lpc4 vss rsil w=1e-6 l=5.9e-6
xrlpc5 lpc4 lpc5 vss rsil w=1e-6 l=5.9e-6
xrlpc6 lpc5 if_p vss rsil w=1e-6 l=5.9e-6
xrlna1 vdd lna1 vss rsil w=1e-6 l=5.9e-6
xrlna2 lna1 lna2 vss rsil w=1e-6 l=5.9e-6
xrlna3 lna2 lna3 vss rsil w=1e-6 l=5.9e-6
xrlna4 lna3 lna4 vss rsil w=1e-6 l=5.9e-6
xrlna5 lna4 lna5 vss rsil w=1e-6 l=5.9e-6
xrlna6 lna5 if_n vss rsil w=1e-6 l=5.9e-6
xrlnb1 vdd lnb1 vss rsil w=1e-6 l=5.9e-6
xrlnb2 lnb1 lnb2 vss rsil w=1e-6 l=5.9e-6
xrlnb3 lnb2 lnb3 vss rsil w=1e-6 l=5.9e-6
xrlnb4 lnb3 lnb4 vss rsil w=1e-6 l=5.9e-6
xrlnb5 lnb4 lnb5 vss rsil w=1e-6 l=5.9e-6
xrlnb6 lnb5 if_n vss rsil w=1e-6 l=5.9e-6
xrlnc1 vdd lnc1 vss rsil w=1e-6 l=5.9e-6
xrlnc2 lnc1 lnc2 vss rsil w=1e-6 l=5.9e-6
xrlnc3 lnc2 lnc3 vss rsil w=1e-6 l=5.9e-6
xrlnc4 lnc3 lnc4 vss rsil w=1e-6 l=5.9e-6
xrlnc5 lnc4 lnc5 vss rsil w=1e-6 l=5.9e-6
xrlnc6 lnc5 if_n vss rsil w=1e-6 l=5.9e-6

* switching quad
* Nx 2, the smallest whose knee current clears the 4 mA peak at typical
xq3 if_p lo_p qe_p vss npn13G2 Nx=2
xq4 if_n lo_n qe_p vss npn13G2 Nx=2
xq5 if_p lo_n qe_n vss npn13G2 Nx=2
xq6 if_n lo_p qe_n vss npn13G2 Nx=2

* transconductor, rf_p side
* eight separate Nx 1 instances at 0.5 mA, so that the offset averages eight
* mismatch draws; three units, 150 ohm, in each emitter give 19 ohm a side
xq1a qe_p rf_p ep1 vss npn13G2 Nx=1
xq1b qe_p rf_p ep2 vss npn13G2 Nx=1
xq1c qe_p rf_p ep3 vss npn13G2 Nx=1
xq1d qe_p rf_p ep4 vss npn13G2 Nx=1
xq1e qe_p rf_p ep5 vss npn13G2 Nx=1
xq1f qe_p rf_p ep6 vss npn13G2 Nx=1
xq1g qe_p rf_p ep7 vss npn13G2 Nx=1
xq1h qe_p rf_p ep8 vss npn13G2 Nx=1
xrep1a ep1 ep1b vss rsil w=1e-6 l=5.9e-6
xrep1b ep1b ep1c vss rsil w=1e-6 l=5.9e-6
xrep1c ep1c tail vss rsil w=1e-6 l=5.9e-6
xrep2a ep2 ep2b vss rsil w=1e-6 l=5.9e-6
xrep2b ep2b ep2c vss rsil w=1e-6 l=5.9e-6
xrep2c ep2c tail vss rsil w=1e-6 l=5.9e-6
xrep3a ep3 ep3b vss rsil w=1e-6 l=5.9e-6
xrep3b ep3b ep3c vss rsil w=1e-6 l=5.9e-6
xrep3c ep3c tail vss rsil w=1e-6 l=5.9e-6
xrep4a ep4 ep4b vss rsil w=1e-6 l=5.9e-6
xrep4b ep4b ep4c vss rsil w=1e-6 l=5.9e-6
xrep4c ep4c tail vss rsil w=1e-6 l=5.9e-6
xrep5a ep5 ep5b vss rsil w=1e-6 l=5.9e-6
xrep5b ep5b ep5c vss rsil w=1e-6 l=5.9e-6
xrep5c ep5c tail vss rsil w=1e-6 l=5.9e-6
xrep6a ep6 ep6b vss rsil w=1e-6 l=5.9e-6
xrep6b ep6b ep6c vss rsil w=1e-6 l=5.9e-6
xrep6c ep6c tail vss rsil w=1e-6 l=5.9e-6
xrep7a ep7 ep7b vss rsil w=1e-6 l=5.9e-6
xrep7b ep7b ep7c vss rsil w=1e-6 l=5.9e-6
xrep7c ep7c tail vss rsil w=1e-6 l=5.9e-6
xrep8a ep8 ep8b vss rsil w=1e-6 l=5.9e-6
xrep8b ep8b ep8c vss rsil w=1e-6 l=5.9e-6
xrep8c ep8c tail vss rsil w=1e-6 l=5.9e-6

* transconductor, rf_n side
xq2a qe_n rf_n en1 vss npn13G2 Nx=1
xq2b qe_n rf_n en2 vss npn13G2 Nx=1
xq2c qe_n rf_n en3 vss npn13G2 Nx=1
xq2d qe_n rf_n en4 vss npn13G2 Nx=1
xq2e qe_n rf_n en5 vss npn13G2 Nx=1
xq2f qe_n rf_n en6 vss npn13G2 Nx=1
xq2g qe_n rf_n en7 vss npn13G2 Nx=1
xq2h qe_n rf_n en8 vss npn13G2 Nx=1
xren1a en1 en1b vss rsil w=1e-6 l=5.9e-6
xren1b en1b en1c vss rsil w=1e-6 l=5.9e-6
xren1c en1c tail vss rsil w=1e-6 l=5.9e-6
xren2a en2 en2b vss rsil w=1e-6 l=5.9e-6
xren2b en2b en2c vss rsil w=1e-6 l=5.9e-6
xren2c en2c tail vss rsil w=1e-6 l=5.9e-6
xren3a en3 en3b vss rsil w=1e-6 l=5.9e-6
xren3b en3b en3c vss rsil w=1e-6 l=5.9e-6
xren3c en3c tail vss rsil w=1e-6 l=5.9e-6
xren4a en4 en4b vss rsil w=1e-6 l=5.9e-6
xren4b en4b en4c vss rsil w=1e-6 l=5.9e-6
xren4c en4c tail vss rsil w=1e-6 l=5.9e-6
xren5a en5 en5b vss rsil w=1e-6 l=5.9e-6
xren5b en5b en5c vss rsil w=1e-6 l=5.9e-6
xren5c en5c tail vss rsil w=1e-6 l=5.9e-6
xren6a en6 en6b vss rsil w=1e-6 l=5.9e-6
xren6b en6b en6c vss rsil w=1e-6 l=5.9e-6
xren6c en6c tail vss rsil w=1e-6 l=5.9e-6
xren7a en7 en7b vss rsil w=1e-6 l=5.9e-6
xren7b en7b en7c vss rsil w=1e-6 l=5.9e-6
xren7c en7c tail vss rsil w=1e-6 l=5.9e-6
xren8a en8 en8b vss rsil w=1e-6 l=5.9e-6
xren8b en8b en8c vss rsil w=1e-6 l=5.9e-6
xren8c en8c tail vss rsil w=1e-6 l=5.9e-6

* estimated wire loads
cw_if_p if_p vss 8f
cw_if_n if_n vss 8f
cw_qe_p qe_p vss 6f
cw_qe_n qe_n vss 6f
cw_tail tail vss 15f

.ends mixer_core
