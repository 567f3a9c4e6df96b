* sar logic with kit buffers

.subckt sar_logic vdd_lv vss clk rst_n comp code4 code3 code2 code1 code0 en

* comparator buffer
xcomp_buffer comp_logic comp vdd_lv vss sg13g2_buf_1

* input bridges
abridge_in [%vd(comp_logic vss) %vd(rst_n vss) %vd(clk vss)] [comp_d rst_n_d clk_d] logic_in
.model logic_in adc_bridge in_low={vdd_lv/2} in_high={vdd_lv/2} rise_delay=10p fall_delay=10p

* successive approximation
* The first bit of each XSPICE vector is the MSB of the wrapper's vector.
* signoff replaces $ROOT, and ngspice keeps the case of this quoted path.
alogic [comp_d rst_n_d clk_d] [done_d code4_d code3_d code2_d code1_d code0_d] sar_core
.model sar_core d_cosim simulation="$ROOT/build/logic/sar_cosim.so" delay=200p

* output bridges
abridge_out [done_d code4_d code3_d code2_d code1_d code0_d]
+ [%vd(en_logic vss) %vd(code4_logic vss) %vd(code3_logic vss) %vd(code2_logic vss) %vd(code1_logic vss) %vd(code0_logic vss)]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd_lv} out_undef={vdd_lv/2} t_rise=50p t_fall=50p

* kit output buffers
xen_buffer en en_logic vdd_lv vss sg13g2_buf_2
xcode4_buffer code4 code4_logic vdd_lv vss sg13g2_buf_2
xcode3_buffer code3 code3_logic vdd_lv vss sg13g2_buf_2
xcode2_buffer code2 code2_logic vdd_lv vss sg13g2_buf_2
xcode1_buffer code1 code1_logic vdd_lv vss sg13g2_buf_2
xcode0_buffer code0 code0_logic vdd_lv vss sg13g2_buf_2

* logic pin loads
* The bridges load nothing, so the unbuffered fan-out of the sixteen flops
* from the typical Liberty stands in for the logic's input pins.
cload_clk clk vss 45f
cload_rst_n rst_n vss 82f
cload_comp comp_logic vss 10f

.ends
