* comparator

.subckt comparator vdd_lv vss clk sense_p sense_n ref_p ref_n comp

* bias
* about 20 uA at 1.2 V, rising with vdd_lv
* rppd like the loads, so that the load drops do not follow the resistor corners
xrbias vdd_lv bias vss rppd w=1e-6 l=142e-6
* long channel for mirror accuracy
xmbias bias bias vss vss sg13_lv_nmos w=8e-6 l=8e-6 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05

* first stage tails
* Each pair has its own tail, three times the bias current. The long channel keeps
* the two currents equal although the pairs' common modes differ by up to 0.1 V.
xmtail_sense tail_sense bias vss vss sg13_lv_nmos w=24e-6 l=8e-6 as=8.16e-12 ad=8.16e-12 ps=48.68e-6 pd=48.68e-6
xmtail_ref tail_ref bias vss vss sg13_lv_nmos w=24e-6 l=8e-6 as=8.16e-12 ad=8.16e-12 ps=48.68e-6 pd=48.68e-6

* sense pair
* Degeneration keeps each pair linear over its 136 mV step, so the two pairs
* convert their steps with the same gain at different common modes.
* 2.6 k each, 160 um2 for 0.1 % matching
xrdeg_sense_p source_sense_p tail_sense vss rppd w=4e-6 l=40e-6
xrdeg_sense_n source_sense_n tail_sense vss rppd w=4e-6 l=40e-6
* 40 um2 for 1.2 mV offset of the four inputs, the most the 50 k taps can drive within 8 ns
xmin_sense_p stage1_n sense_p source_sense_p vss sg13_lv_nmos w=10e-6 l=4e-6 as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
xmin_sense_n stage1_p sense_n source_sense_n vss sg13_lv_nmos w=10e-6 l=4e-6 as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05

* reference pair
* Its drains cross to the other loads, so stage1_p - stage1_n follows
* (sense_p - sense_n) - (ref_p - ref_n).
xrdeg_ref_p source_ref_p tail_ref vss rppd w=4e-6 l=40e-6
xrdeg_ref_n source_ref_n tail_ref vss rppd w=4e-6 l=40e-6
xmin_ref_p stage1_p ref_p source_ref_p vss sg13_lv_nmos w=10e-6 l=4e-6 as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05
xmin_ref_n stage1_n ref_n source_ref_n vss sg13_lv_nmos w=10e-6 l=4e-6 as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05

* first stage loads
* The load may drop only about 0.17 V, or the sense pair leaves saturation with
* 1.15 V on its gate at vdd_lv 1.08 V. The first stage gain is therefore about
* 0.45, and the stages after it are sized for offset as well as gain.
* 3.3 k, 456 um2 for 0.07 % matching. The first stage's current sets how fast
* it recovers from the 16 LSB trial, so it runs at 60 uA a pair.
xrload_p vdd_lv stage1_p vss rppd w=6e-6 l=76e-6
xrload_n vdd_lv stage1_n vss rppd w=6e-6 l=76e-6

* second stage
xmtail_second tail_second bias vss vss sg13_lv_nmos w=40e-6 l=8e-6 as=13.6e-12 ad=13.6e-12 ps=80.68e-6 pd=80.68e-6
* 160 um2, as its offset is divided only by the first stage gain; a longer
* channel would load the first stage and slow its recovery past 40 ns
xmsecond_p stage2_n stage1_p tail_second vss sg13_lv_nmos w=40e-6 l=4e-6 as=1.36e-11 ad=1.36e-11 ps=8.068e-05 pd=8.068e-05
xmsecond_n stage2_p stage1_n tail_second vss sg13_lv_nmos w=40e-6 l=4e-6 as=1.36e-11 ad=1.36e-11 ps=8.068e-05 pd=8.068e-05
* 6.2 k at five times the bias current, leaves 0.2 V across the pair at fast_cold
xrsecond_p vdd_lv stage2_p vss rppd w=2e-6 l=48e-6
xrsecond_n vdd_lv stage2_n vss rppd w=2e-6 l=48e-6

* third stage
xmtail_third tail_third bias vss vss sg13_lv_nmos w=40e-6 l=8e-6 as=13.6e-12 ad=13.6e-12 ps=80.68e-6 pd=80.68e-6
* 100 um2 for 0.55 mV, divided by a gain of 1.0 to 2.4 before it
xmthird_p stage3_n stage2_p tail_third vss sg13_lv_nmos w=25e-6 l=4e-6 as=8.5e-12 ad=8.5e-12 ps=5.068e-05 pd=5.068e-05
xmthird_n stage3_p stage2_n tail_third vss sg13_lv_nmos w=25e-6 l=4e-6 as=8.5e-12 ad=8.5e-12 ps=5.068e-05 pd=5.068e-05
* 8.8 k at five times the bias current
xrthird_p vdd_lv stage3_p vss rppd w=2e-6 l=68e-6
xrthird_n vdd_lv stage3_n vss rppd w=2e-6 l=68e-6

* fourth stage
xmtail_fourth tail_fourth bias vss vss sg13_lv_nmos w=16e-6 l=8e-6 as=5.44e-12 ad=5.44e-12 ps=3.268e-05 pd=3.268e-05
* short channel for gain, its offset is divided by 4 to 15
xmfourth_p stage4_n stage3_p tail_fourth vss sg13_lv_nmos w=12e-6 l=1e-6 as=4.08e-12 ad=4.08e-12 ps=2.468e-05 pd=2.468e-05
xmfourth_n stage4_p stage3_n tail_fourth vss sg13_lv_nmos w=12e-6 l=1e-6 as=4.08e-12 ad=4.08e-12 ps=2.468e-05 pd=2.468e-05
* 19.5 k, sets the latch input near 0.75 V at vdd_lv 1.08 V
xrfourth_p vdd_lv stage4_p vss rppd w=2e-6 l=150e-6
xrfourth_n vdd_lv stage4_n vss rppd w=2e-6 l=150e-6

* strongarm latch
* clk high evaluates, clk low resets both outputs high
xmclock tail_latch clk vss vss sg13_lv_nmos w=4e-6 l=0.13e-6 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
* 2 um2 inputs, their offset is divided by the preamplifier gain of 15 or more
xmlatch_p drain_x stage4_p tail_latch vss sg13_lv_nmos w=4e-6 l=0.5e-6 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xmlatch_n drain_y stage4_n tail_latch vss sg13_lv_nmos w=4e-6 l=0.5e-6 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xmcross_nx latch_x latch_y drain_x vss sg13_lv_nmos w=2e-6 l=0.13e-6 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xmcross_ny latch_y latch_x drain_y vss sg13_lv_nmos w=2e-6 l=0.13e-6 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xmcross_px latch_x latch_y vdd_lv vdd_lv sg13_lv_pmos w=2e-6 l=0.13e-6 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xmcross_py latch_y latch_x vdd_lv vdd_lv sg13_lv_pmos w=2e-6 l=0.13e-6 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xmreset_x latch_x clk vdd_lv vdd_lv sg13_lv_pmos w=1e-6 l=0.13e-6 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmreset_y latch_y clk vdd_lv vdd_lv sg13_lv_pmos w=1e-6 l=0.13e-6 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmreset_dx drain_x clk vdd_lv vdd_lv sg13_lv_pmos w=1e-6 l=0.13e-6 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xmreset_dy drain_y clk vdd_lv vdd_lv sg13_lv_pmos w=1e-6 l=0.13e-6 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06

* latch output inverters
* equal loads on both latch outputs
xminv_xn reset_in latch_x vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=2.516e-13 ad=2.516e-13 ps=2.16e-06 pd=2.16e-06
xminv_xp reset_in latch_x vdd_lv vdd_lv sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06
xminv_yn set_in latch_y vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=2.516e-13 ad=2.516e-13 ps=2.16e-06 pd=2.16e-06
xminv_yp set_in latch_y vdd_lv vdd_lv sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06

* sr latch
* NOR pair that holds the decision through the reset phase
xmsr_an state reset_in vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=2.516e-13 ad=2.516e-13 ps=2.16e-06 pd=2.16e-06
xmsr_bn state state_b vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=2.516e-13 ad=2.516e-13 ps=2.16e-06 pd=2.16e-06
xmsr_ap state_mid reset_in vdd_lv vdd_lv sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06
xmsr_bp state state_b state_mid vdd_lv sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06
xmsr_cn state_b set_in vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=2.516e-13 ad=2.516e-13 ps=2.16e-06 pd=2.16e-06
xmsr_dn state_b state vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=2.516e-13 ad=2.516e-13 ps=2.16e-06 pd=2.16e-06
xmsr_cp state_b_mid set_in vdd_lv vdd_lv sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06
xmsr_dp state_b state state_b_mid vdd_lv sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06

* output driver
* comp is high when the sense step is below the reference step
xmout_n comp state_b vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=2.516e-13 ad=2.516e-13 ps=2.16e-06 pd=2.16e-06
xmout_p comp state_b vdd_lv vdd_lv sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06

* estimated wire loads
cw_stage1_p stage1_p vss 8f
cw_stage1_n stage1_n vss 8f
cw_stage2_p stage2_p vss 5f
cw_stage2_n stage2_n vss 5f
cw_stage3_p stage3_p vss 4f
cw_stage3_n stage3_n vss 4f
cw_stage4_p stage4_p vss 3f
cw_stage4_n stage4_n vss 3f
cw_latch_x latch_x vss 2f
cw_latch_y latch_y vss 2f
cw_clk clk vss 5f
cw_comp comp vss 2f

.ends comparator
