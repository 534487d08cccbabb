* Varinga logic with its bridges

.subckt varinga_logic clk rst_n test_mode d1h d1l d2h d2l d3h d3l d4h d4l d5h
+ d5l d6h d6l f0 f1 f2 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dither0 dither1 force1 fcode1 force2 fcode2 trim_done trim_error w1_0 w1_1
+ w1_2 w1_3 w1_4 w1_5 w1_6 w1_7 w1_8 w1_9 w2_0 w2_1 w2_2 w2_3 w2_4 w2_5 w2_6
+ w2_7 w2_8 w2_9 vdd vss

* Read the converter pins at vdd/2
ain [clk rst_n test_mode d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l d6h d6l f0
+ f1 f2]
+ [clk_d rst_n_d test_mode_d d1h_d d1l_d d2h_d d2l_d d3h_d d3l_d d4h_d d4l_d
+ d5h_d d5l_d d6h_d d6l_d f0_d f1_d f2_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Run the logic in Icarus
alogic [clk_d rst_n_d test_mode_d d1h_d d1l_d d2h_d d2l_d d3h_d d3l_d d4h_d
+ d4l_d d5h_d d5l_d d6h_d d6l_d f0_d f1_d f2_d]
+ [dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d dither0_d
+ dither1_d force1_d fcode1_d force2_d fcode2_d trim_done_d trim_error_d
+ w1_0_d w1_1_d w1_2_d w1_3_d w1_4_d w1_5_d w1_6_d w1_7_d w1_8_d w1_9_d
+ w2_0_d w2_1_d w2_2_d w2_3_d w2_4_d w2_5_d w2_6_d w2_7_d w2_8_d w2_9_d] logic_core
.model logic_core d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/logic/varinga_logic.vvp"]

* Drive the outputs between 0 and vdd
* The levels follow the vdd parameter, not the vdd pin, and the low level is ground.
aout [dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d
+ dither0_d dither1_d force1_d fcode1_d force2_d fcode2_d trim_done_d
+ trim_error_d w1_0_d w1_1_d w1_2_d w1_3_d w1_4_d w1_5_d w1_6_d w1_7_d w1_8_d
+ w1_9_d w2_0_d w2_1_d w2_2_d w2_3_d w2_4_d w2_5_d w2_6_d w2_7_d w2_8_d
+ w2_9_d]
+ [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dither0 dither1 force1
+ fcode1 force2 fcode2 trim_done trim_error w1_0 w1_1 w1_2 w1_3 w1_4 w1_5
+ w1_6 w1_7 w1_8 w1_9 w2_0 w2_1 w2_2 w2_3 w2_4 w2_5 w2_6 w2_7 w2_8 w2_9] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

.ends varinga_logic
