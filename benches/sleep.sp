Whole converter powered down
.include benches/fixture.inc
.include benches/bias.inc
.include cells/subadc.spice
.include cells/flash.spice
.include cells/stage1.spice
.include cells/stage.spice
.include cells/varinga.spice

* en held low with the clock running; the logic's pins are held low
vsrc_en en_src 0 0
rsrc_en en_src en 50
vsrc_lo lo_src 0 0
rsrc_f1 lo_src force1 1k
rsrc_c1 lo_src fcode1 1k
rsrc_f2 lo_src force2 1k
rsrc_c2 lo_src fcode2 1k
rsrc_d0 lo_src dither0 1k
rsrc_d1 lo_src dither1 1k
vsrc_p inp_src 0 {vdd/2 + 0.2}
vsrc_m inm_src 0 {vdd/2 - 0.2}
rsrc_p inp_src vinp 50
rsrc_m inm_src vinm 50

xadc vinp vinm vrefp vrefn vcm vbh vbl vch vcl clk en
+ d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l d6h d6l f2 f1 f0
+ force1 fcode1 force2 fcode2 dither0 dither1 vdd 0 varinga

.control
save i(vdd) v(vdd)
tran 0.5n 200n
meas tran isupply avg i(vdd) from=100n to=200n
let current_ua = -1e6*isupply
print current_ua
rusage all
.endc
.end
