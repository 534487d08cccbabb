Whole converter powered down
.include benches/fixture.inc
.include cells/subadc.spice
.include cells/flash.spice
.include cells/stage1.spice
.include cells/stage.spice
.include cells/varinga.spice

* en held low with the clock running, from the power-down operating point; the logic's pins
* are held low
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

xadc vinp vinm vrefp vrefn vcm clk en
+ d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l d6h d6l f2 f1 f0
+ force1 fcode1 force2 fcode2 dither0 dither1 vdd 0 varinga

.control
save i(vdd) v(vdd) i(vsrc_rp) i(vsrc_rn) i(vsrc_cm)
tran 0.5n 1200n

* every current drawn from the bench, averaged once the leakage has settled
meas tran isupply avg i(vdd) from=1000n to=1200n
meas tran irefp avg i(vsrc_rp) from=1000n to=1200n
meas tran irefn avg i(vsrc_rn) from=1000n to=1200n
meas tran icm avg i(vsrc_cm) from=1000n to=1200n
let supply_ua = -1e6*isupply
let vrefp_ua = -1e6*irefp
let vrefn_ua = -1e6*irefn
let vcm_ua = -1e6*icm
* A current that one reference sinks has been drawn from another source already, so only
* currents out of the sources count.
let current_ua = max(supply_ua, 0) + max(vrefp_ua, 0) + max(vrefn_ua, 0) + max(vcm_ua, 0)
print supply_ua vrefp_ua vrefn_ua vcm_ua current_ua
rusage all
.endc
.end
