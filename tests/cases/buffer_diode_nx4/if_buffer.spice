* IF buffer with an Nx 4 diode, a test input that layout/if_buffer.py must refuse

.subckt if_buffer vdd if_p if_n out_p out_n vg_tail vss

* followers
* Nx 8 a side at 7 mA, for low output resistance at 12 GHz
xqf_p vdd if_p fe_p vss npn13G2 Nx=8
xqf_n vdd if_n fe_n vss npn13G2 Nx=8

* level-shift diodes
* Nx 8 keeps the diode's own 1/gm and r_e near 8 ohm before the bypass
xqd_p fe_p fe_p out_p vss npn13G2 Nx=8
xqd_n fe_n fe_n out_n vss npn13G2 Nx=4

* diode bypass
* 5 pF MIM, 2.7 ohm at 12 GHz, so the diode drops out of the IF path
xcd_p fe_p out_p cap_cmim w=57.7e-6 l=57.7e-6
xcd_n fe_n out_n cap_cmim w=57.7e-6 l=57.7e-6

* tails, 7 mA a side
* sg13_hv for the 1.45 V that the output can reach. L 0.5u and 5u fingers carry
* 0.17 mA each at about 1.15 V of gate drive and stay saturated down to 0.6 V.
* Forty-two fingers, 7 mA, lower the followers' output resistance at slow_hot,
* where the reference gives a fifth less, for 13 mW more at typical.
xmt_p out_p vg_tail vss vss sg13_hv_nmos w=210e-6 l=0.5e-6 ng=42 as=41.4e-12 ad=39.9e-12 ps=236.6e-6 pd=226e-6
xmt_n out_n vg_tail vss vss sg13_hv_nmos w=210e-6 l=0.5e-6 ng=42 as=41.4e-12 ad=39.9e-12 ps=236.6e-6 pd=226e-6

.ends if_buffer
