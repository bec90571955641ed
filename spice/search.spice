* ----------------------------------------------------------------------------
* search.spice   offset search supply switch, buffers and isolation
* ----------------------------------------------------------------------------
* The logic itself is the subcircuit `search_logic`. A testbench includes
* either its co-simulated RTL view or its gate-level view ahead of this file.

.subckt search clk en bias_ok comp cal calb thr t0 t1 t2 t3 t4 ready det vdd vss

* logic supply, off in power-down
* The logic holds no state across power-down, because EN low resets it, so
* its leakage is cut at the supply. The flip-flops stay in reset while the
* switched supply rises, since bias_ok comes up only after enable.
xenn    en_n  en  vdd vss                sg13g2_inv_1
xswitch vlogic en_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1  ; 0.16 V dip at clock edges, slow_cold
* An open switch would leave the logic supply floating in power-down, so a
* small nMOS holds it at VSS there and sinks the switch's leakage.
xdisch  vlogic en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; sinks leakage only

* input buffers on the switched supply
xbclk   clk_i     clk     vlogic vss sg13g2_buf_1
xben    en_i      en      vlogic vss sg13g2_buf_1
xbbias  bias_ok_i bias_ok vlogic vss sg13g2_buf_1
xbcomp  comp_i    comp    vlogic vss sg13g2_buf_1

xlogic  clk_i en_i bias_ok_i comp_i cal_o thr_o t4_o t3_o t2_o t1_o t0_o ready_o det_o
+       vlogic vss search_logic

* isolation and output drivers
* These read the switched outputs only while EN is high, and hold the
* power-down levels of the reset state: cal high, every other output low.
xisocal calx  cal_o   en_n vdd vss       sg13g2_or2_1
xbcal   cal   calx    vdd vss            sg13g2_buf_4
xicalb  calb  calx    vdd vss            sg13g2_inv_4
xbthr   thr   thr_o   en vdd vss         sg13g2_and2_1
xbt4    t4    t4_o    en vdd vss         sg13g2_and2_1
xbt3    t3    t3_o    en vdd vss         sg13g2_and2_1
xbt2    t2    t2_o    en vdd vss         sg13g2_and2_1
xbt1    t1    t1_o    en vdd vss         sg13g2_and2_1
xbt0    t0    t0_o    en vdd vss         sg13g2_and2_1
xbready ready ready_o en vdd vss         sg13g2_and2_1
xbdet   det   det_o   en vdd vss         sg13g2_and2_1

* wire load estimate
cwlogic vlogic vss 20f
.ends search
