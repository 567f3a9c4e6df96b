* mixer core

.subckt mixer_core vdd if_p if_n rf_p rf_n lo_p lo_n tail_p tail_n vss

* base stoppers
* The bypass below makes each base regenerative between 25 and 100 GHz. 8.3 ohm
* of rppd a side, whose value hardly moves with temperature, keeps the RF port's
* differential real part above 8 ohm at every corner and crossing; rsil of the
* same value rises at 85 C and cost 0.09 dB of the spread at slow_hot.
xrbase_p rf_p base_p vss rppd w=24e-6 l=0.5e-6
xrbase_n rf_n base_n vss rppd w=24e-6 l=0.5e-6

* rsil unit
* Every rsil of the core and the replica is this 50 ohm unit, so that load and
* degeneration track. 1 mA per unit is half its rating.
.param unit_w=1e-6 unit_l=5.9e-6

* loads, 100 ohm a side
* three strings of six units share up to 5.5 mA and keep the load's own capacitance low
xrlpa1 vdd lpa1 vss rsil w={unit_w} l={unit_l}
xrlpa2 lpa1 lpa2 vss rsil w={unit_w} l={unit_l}
xrlpa3 lpa2 lpa3 vss rsil w={unit_w} l={unit_l}
xrlpa4 lpa3 lpa4 vss rsil w={unit_w} l={unit_l}
xrlpa5 lpa4 lpa5 vss rsil w={unit_w} l={unit_l}
xrlpa6 lpa5 if_p vss rsil w={unit_w} l={unit_l}
xrlpb1 vdd lpb1 vss rsil w={unit_w} l={unit_l}
xrlpb2 lpb1 lpb2 vss rsil w={unit_w} l={unit_l}
xrlpb3 lpb2 lpb3 vss rsil w={unit_w} l={unit_l}
xrlpb4 lpb3 lpb4 vss rsil w={unit_w} l={unit_l}
xrlpb5 lpb4 lpb5 vss rsil w={unit_w} l={unit_l}
xrlpb6 lpb5 if_p vss rsil w={unit_w} l={unit_l}
xrlpc1 vdd lpc1 vss rsil w={unit_w} l={unit_l}
xrlpc2 lpc1 lpc2 vss rsil w={unit_w} l={unit_l}
xrlpc3 lpc2 lpc3 vss rsil w={unit_w} l={unit_l}
xrlpc4 lpc3 lpc4 vss rsil w={unit_w} l={unit_l}
xrlpc5 lpc4 lpc5 vss rsil w={unit_w} l={unit_l}
xrlpc6 lpc5 if_p vss rsil w={unit_w} l={unit_l}
xrlna1 vdd lna1 vss rsil w={unit_w} l={unit_l}
xrlna2 lna1 lna2 vss rsil w={unit_w} l={unit_l}
xrlna3 lna2 lna3 vss rsil w={unit_w} l={unit_l}
xrlna4 lna3 lna4 vss rsil w={unit_w} l={unit_l}
xrlna5 lna4 lna5 vss rsil w={unit_w} l={unit_l}
xrlna6 lna5 if_n vss rsil w={unit_w} l={unit_l}
xrlnb1 vdd lnb1 vss rsil w={unit_w} l={unit_l}
xrlnb2 lnb1 lnb2 vss rsil w={unit_w} l={unit_l}
xrlnb3 lnb2 lnb3 vss rsil w={unit_w} l={unit_l}
xrlnb4 lnb3 lnb4 vss rsil w={unit_w} l={unit_l}
xrlnb5 lnb4 lnb5 vss rsil w={unit_w} l={unit_l}
xrlnb6 lnb5 if_n vss rsil w={unit_w} l={unit_l}
xrlnc1 vdd lnc1 vss rsil w={unit_w} l={unit_l}
xrlnc2 lnc1 lnc2 vss rsil w={unit_w} l={unit_l}
xrlnc3 lnc2 lnc3 vss rsil w={unit_w} l={unit_l}
xrlnc4 lnc3 lnc4 vss rsil w={unit_w} l={unit_l}
xrlnc5 lnc4 lnc5 vss rsil w={unit_w} l={unit_l}
xrlnc6 lnc5 if_n vss rsil w={unit_w} l={unit_l}

* switching quad
* each device two Nx 1 instances, so that the C_BC mismatch that couples LO into IF
* averages two draws; Nx 2 in all clears the 4 mA peak at typical
xq3a if_p lo_p qe_p vss npn13G2 Nx=1
xq3b if_p lo_p qe_p vss npn13G2 Nx=1
xq4a if_n lo_n qe_p vss npn13G2 Nx=1
xq4b if_n lo_n qe_p vss npn13G2 Nx=1
xq5a if_p lo_n qe_n vss npn13G2 Nx=1
xq5b if_p lo_n qe_n vss npn13G2 Nx=1
xq6a if_n lo_p qe_n vss npn13G2 Nx=1
xq6b if_n lo_p qe_n vss npn13G2 Nx=1

* transconductor, rf_p side
* four separate Nx 1 instances at 1 mA, near the current density of fastest
* f_T at 85 C, each with one 50 ohm unit in its emitter, 12.5 ohm a side. The
* split tail removes their DC offset from the leak, so four draws are enough.
xq1a qe_p base_p ep1 vss npn13G2 Nx=1
xq1b qe_p base_p ep2 vss npn13G2 Nx=1
xq1c qe_p base_p ep3 vss npn13G2 Nx=1
xq1d qe_p base_p ep4 vss npn13G2 Nx=1
xrep1 ep1 tail_p vss rsil w={unit_w} l={unit_l}
xrep2 ep2 tail_p vss rsil w={unit_w} l={unit_l}
xrep3 ep3 tail_p vss rsil w={unit_w} l={unit_l}
xrep4 ep4 tail_p vss rsil w={unit_w} l={unit_l}

* transconductor, rf_n side
xq2a qe_n base_n en1 vss npn13G2 Nx=1
xq2b qe_n base_n en2 vss npn13G2 Nx=1
xq2c qe_n base_n en3 vss npn13G2 Nx=1
xq2d qe_n base_n en4 vss npn13G2 Nx=1
xren1 en1 tail_n vss rsil w={unit_w} l={unit_l}
xren2 en2 tail_n vss rsil w={unit_w} l={unit_l}
xren3 en3 tail_n vss rsil w={unit_w} l={unit_l}
xren4 en4 tail_n vss rsil w={unit_w} l={unit_l}

* degeneration bypass
* 39 fF MIM between the emitters of each neighbouring p and n pair, top plate
* first. Across the two sides it acts on the differential RF only, so the RF and
* LO common modes see the plain rsil degeneration, which a bypass to the tails
* made regenerative. 39 fF across a pair is 78 fF to the virtual ground per
* emitter, which pays back at the band's far edge the gain that the inputs'
* common-mode damping takes. Each 3 fF more adds about 0.08 dB there at
* slow_hot and 0.025 dB to the spread from tt, which 39 fF keeps under 1.5 dB.
* Each side carries two bottom plates, whose substrate capacitance is their own
* net's.
xcbypass1 en1 ep1 cap_cmim w=3.6e-6 l=7.05e-6
xcbypass2 ep2 en2 cap_cmim w=3.6e-6 l=7.05e-6
xcbypass3 en3 ep3 cap_cmim w=3.6e-6 l=7.05e-6
xcbypass4 ep4 en4 cap_cmim w=3.6e-6 l=7.05e-6

* tail bridge
* 1 pF MIM, 3.8 ohm at 42 GHz against 39 ohm of emitter impedance, so the RF
* degeneration is unchanged; open at DC, so each side's current comes from its
* own DAC half and the transconductors' offset cannot unbalance the quad
xcbridge tail_p tail_n cap_cmim w=25.8e-6 l=25.8e-6

.ends mixer_core
