* follower tail reference for the drawn buffer alone

* The bias block's follower tail reference, written out from kit devices
* because signoff/core.toml may hold only drawn cells and bias is not drawn.
* tests/test_cells.py checks that these lines equal cells/bias.spice's.
xrt vdd vg_tail 0 rppd w=1e-6 l=49.6e-6
xmt vg_tail vg_tail 0 0 sg13_hv_nmos w=5e-6 l=0.5e-6 ng=1 as=1.7e-12 ad=1.7e-12 ps=10.68e-6 pd=10.68e-6
