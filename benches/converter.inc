* Whole converter with its logic

* A relative tolerance of 1e-3 halves the time points of these long runs. On the wake bench at
* typical it left every code and sampling instant as at 1e-4 (348 s of CPU against 639 s).
.options reltol=1e-3

.include cells/subadc.spice
.include cells/flash.spice
.include cells/stage1.spice
.include cells/stage.spice
.include cells/varinga.spice
.include benches/varinga_logic.inc

* power-on reset of the logic, released before the converter wakes
vsrc_rst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
rsrc_rst rst_src rst_n 50

xadc vinp vinm vrefp vrefn vcm clk en
+ d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l d6h d6l f2 f1 f0
+ force1 fcode1 force2 fcode2 dither0 dither1 vdd 0 varinga

xlogic clk rst_n test_mode d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l d6h d6l f0 f1 f2
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dither0 dither1 force1 fcode1 force2 fcode2
+ trim_done trim_error w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w1_6 w1_7 w1_8 w1_9
+ w2_0 w2_1 w2_2 w2_3 w2_4 w2_5 w2_6 w2_7 w2_8 w2_9 vdd 0 varinga_logic
