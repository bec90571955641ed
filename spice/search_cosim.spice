* ============================================================================
* search_cosim.spice  offset search RTL through d_cosim
* ============================================================================

.subckt search clk en bias_ok comp cal calb thr t0 t1 t2 t3 t4 ready det vdd vss

* input buffers and bridges
xbclk  clk_i     clk     vdd vss sg13g2_buf_1
xben   en_i      en      vdd vss sg13g2_buf_1
xbbias bias_ok_i bias_ok vdd vss sg13g2_buf_1
xbcomp comp_i    comp    vdd vss sg13g2_buf_1
aadc [clk_i en_i bias_ok_i comp_i] [clk_d en_d bias_ok_d comp_d] search_adc

* logic
adut [clk_d en_d bias_ok_d comp_d]
+    [cal_d thr_d t4_d t3_d t2_d t1_d t0_d ready_d det_d] search_rtl

* bridges and output drivers
adac [cal_d thr_d t4_d t3_d t2_d t1_d t0_d ready_d det_d]
+    [cal_o thr_o t4_o t3_o t2_o t1_o t0_o ready_o det_o] search_dac
xbcal   cal   cal_o   vdd vss sg13g2_buf_4
xicalb  calb  cal_o   vdd vss sg13g2_inv_4
xbthr   thr   thr_o   vdd vss sg13g2_buf_1
xbt4    t4    t4_o    vdd vss sg13g2_buf_1
xbt3    t3    t3_o    vdd vss sg13g2_buf_1
xbt2    t2    t2_o    vdd vss sg13g2_buf_1
xbt1    t1    t1_o    vdd vss sg13g2_buf_1
xbt0    t0    t0_o    vdd vss sg13g2_buf_1
xbready ready ready_o vdd vss sg13g2_buf_1
xbdet   det   det_o   vdd vss sg13g2_buf_1

* Bridge levels follow the deck's vdd parameter, which every bench defines.
.model search_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model search_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=50p t_fall=50p
* signoff fills in $ROOT when it inlines this file into a deck. A command
* bench must replace $ROOT itself before it includes the file.
.model search_rtl d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/offset_search.vvp"]

.ends search
