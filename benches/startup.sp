Ringamp bias start-up from a supply ramp
.include cells/ringamp_bias.spice

* supply ramps in 200 ns with en tied to it, so the bias wakes while the supply still rises
vsrc_dd dd_src 0 pwl(0 0 200n {vdd})
rsrc_dd dd_src vdd 1
cdec_dd vdd 0 100p
rsrc_en vdd en 1k
xbias en vbh vbl vch vcl vdd 0 ringamp_bias
cwire_bh vbh 0 50f
cwire_bl vbl 0 50f
cwire_ch vch 0 50f
cwire_cl vcl 0 50f

.control
tran 0.5n 1000n

* settled gates and their distance from the rails
meas tran vbh_v avg v(vbh) from=900n to=1000n
meas tran vbl_v avg v(vbl) from=900n to=1000n
meas tran vch_v avg v(vch) from=900n to=1000n
meas tran vcl_v avg v(vcl) from=900n to=1000n
meas tran supply avg v(vdd) from=900n to=1000n
let vbh_margin_v = supply - vbh_v
let vbl_margin_v = vbl_v
let vch_margin_v = supply - vch_v
let vcl_margin_v = vcl_v
print vbh_v vbl_v vch_v vcl_v vbh_margin_v vbl_margin_v vch_margin_v vcl_margin_v

* last time any gate sat more than 10 mV from its settled level, after the ramp ends
let miss = (abs(v(vbh) - vbh_v) gt 0.01) + (abs(v(vbl) - vbl_v) gt 0.01) + (abs(v(vch) - vch_v) gt 0.01) + (abs(v(vcl) - vcl_v) gt 0.01)
let late = time * (miss gt 0)
let startup_ns = 1e9*vecmax(late) - 200
print startup_ns
rusage all
.endc
.end
