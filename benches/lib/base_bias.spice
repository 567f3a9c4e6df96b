* base bias for the drawn blocks alone

* The bias block's diode stack and base feeds, written out from kit devices
* because signoff/core.toml may hold only drawn cells and bias is not drawn.
* tests/test_cells.py checks that these lines equal cells/bias.spice's.
xr1 vdd lo_bias 0 rppd w=2e-6 l=7.45e-6
xqb2 lo_bias lo_bias stack_mid 0 npn13G2 Nx=1
xr2 stack_mid rf_bias 0 rppd w=2e-6 l=2.97e-6
xqb1 rf_bias rf_bias stack_low 0 npn13G2 Nx=1
xr3 stack_low 0 0 rppd w=2e-6 l=13.7e-6
xrbrp rf_bias rf_p 0 rppd w=1e-6 l=7.5e-6
xrbrn rf_bias rf_n 0 rppd w=1e-6 l=7.5e-6
xrblp lo_bias lo_p 0 rppd w=1e-6 l=7.5e-6
xrbln lo_bias lo_n 0 rppd w=1e-6 l=7.5e-6
