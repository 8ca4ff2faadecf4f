.subckt rsd_logic clk rst_n test_mode d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d2_0 d2_1 d2_2 d2_3 d2_4
+ d2_5 d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7 d3_8 d3_9 d3_10 d3_11 d3_12 d3_13 d3_14 dout0
+ dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 vddd vssd

* decisions and clock come from the vdda domain, rst_n and test_mode from vddd
aanalog [ %vd(clk vssd) %vd(d1_0 vssd) %vd(d1_1 vssd) %vd(d1_2 vssd) %vd(d1_3 vssd)
+ %vd(d1_4 vssd) %vd(d1_5 vssd) %vd(d2_0 vssd) %vd(d2_1 vssd) %vd(d2_2 vssd) %vd(d2_3 vssd)
+ %vd(d2_4 vssd) %vd(d2_5 vssd) %vd(d3_0 vssd) %vd(d3_1 vssd) %vd(d3_2 vssd) %vd(d3_3 vssd)
+ %vd(d3_4 vssd) %vd(d3_5 vssd) %vd(d3_6 vssd) %vd(d3_7 vssd) %vd(d3_8 vssd) %vd(d3_9 vssd)
+ %vd(d3_10 vssd) %vd(d3_11 vssd) %vd(d3_12 vssd) %vd(d3_13 vssd) %vd(d3_14 vssd) ]
+ [ clk_d d1_0_d d1_1_d d1_2_d d1_3_d d1_4_d d1_5_d d2_0_d d2_1_d d2_2_d d2_3_d d2_4_d d2_5_d
+ d3_0_d d3_1_d d3_2_d d3_3_d d3_4_d d3_5_d d3_6_d d3_7_d d3_8_d d3_9_d d3_10_d d3_11_d d3_12_d
+ d3_13_d d3_14_d ] threshold_vdda
adigital [%vd(rst_n vssd) %vd(test_mode vssd)] [rst_n_d test_mode_d] threshold_vddd
.model threshold_vdda adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model threshold_vddd adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* the ports of a d_cosim instance list every vector msb first
acore [ clk_d rst_n_d test_mode_d d1_5_d d1_4_d d1_3_d d1_2_d d1_1_d d1_0_d d2_5_d d2_4_d d2_3_d
+ d2_2_d d2_1_d d2_0_d d3_14_d d3_13_d d3_12_d d3_11_d d3_10_d d3_9_d d3_8_d d3_7_d d3_6_d
+ d3_5_d d3_4_d d3_3_d d3_2_d d3_1_d d3_0_d ]
+ [ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d ] logic_core
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/rsd_logic.vvp"] delay=0.3n

abus [ dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d dout8_d dout9_d ]
+ [ %vd(dout0 vssd) %vd(dout1 vssd) %vd(dout2 vssd) %vd(dout3 vssd) %vd(dout4 vssd)
+ %vd(dout5 vssd) %vd(dout6 vssd) %vd(dout7 vssd) %vd(dout8 vssd) %vd(dout9 vssd) ] bus_driver
.model bus_driver dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.2n t_fall=0.2n
.ends rsd_logic
