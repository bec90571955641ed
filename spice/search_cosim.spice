* ============================================================================
* search_cosim.spice  offset search RTL through d_cosim
* ============================================================================

.subckt search_logic clk en bias_ok comp cal thr t4 t3 t2 t1 t0 ready det vdd vss

* bridges
aadc [clk en bias_ok comp] [clk_d en_d bias_ok_d comp_d] search_adc
adut [clk_d en_d bias_ok_d comp_d]
+    [cal_d thr_d t4_d t3_d t2_d t1_d t0_d ready_d det_d] search_rtl
adac [cal_d thr_d t4_d t3_d t2_d t1_d t0_d ready_d det_d]
+    [cal thr t4 t3 t2 t1 t0 ready det] search_dac

* Bridge levels follow the deck's vdd parameter, which every bench defines.
.model search_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model search_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=50p t_fall=50p
* signoff fills in $ROOT when it inlines this file into a deck. A command
* bench must replace $ROOT itself before it includes the file.
.model search_rtl d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/offset_search.vvp"]

.ends search_logic
