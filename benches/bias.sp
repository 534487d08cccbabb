Ringamp bias settling and gate range
.include benches/fixture.inc
.include cells/ringamp.spice
.include cells/ringamp_bias.spice

* bias on its own supply branch, so its power can be read
vddb vddb 0 {vdd}
vsrc_en en_src 0 pwl(0 0 10n 0 10.1n {vdd})
rsrc_en en_src en 50
xbias en vbh vbl vch vcl vddb 0 ringamp_bias
cwire_bh vbh 0 50f
cwire_bl vbl 0 50f
cwire_ch vch 0 50f
cwire_cl vcl 0 50f

* a stage-1 and a cell ringamp, enabled in alternate half periods, kick the gate lines
vsrc_a1 a1_src 0 pulse(0 {vdd} 25.3n 100p 100p 24.4n 50n)
rsrc_a1 a1_src pa1 50
vsrc_b1 b1_src 0 pulse({vdd} 0 25.3n 100p 100p 24.4n 50n)
rsrc_b1 b1_src pb1 50
vsrc_a2 a2_src 0 pulse(0 {vdd} 0.3n 100p 100p 24.4n 50n)
rsrc_a2 a2_src pa2 50
vsrc_b2 b2_src 0 pulse({vdd} 0 0.3n 100p 100p 24.4n 50n)
rsrc_b2 b2_src pb2 50
xra1 s1p s1m o1p o1m pa1 pb1 vbh vbl vdd 0 ringamp w3n=0.3u w3p=0.9u
xra2 s2p s2m o2p o2m pa2 pb2 vbh vbl vdd 0 ringamp w3n=0.15u w3p=0.45u
rdc1p o1p s1p 1g
rdc1m o1m s1m 1g
rdc2p o2p s2p 1g
rdc2m o2m s2m 1g
cf1p o1p s1p 100f
cf1m o1m s1m 100f
cs1p s1p vcm 170f
cs1m s1m vcm 170f
cl1p o1p vcm 150f
cl1m o1m vcm 150f
cf2p o2p s2p 50f
cf2m o2m s2m 50f
cs2p s2p vcm 85f
cs2m s2m vcm 85f
cl2p o2p vcm 100f
cl2m o2m vcm 100f

.control
set wr_vecnames
tran 0.2n 600n

* settled gates, averaged over two clocks
meas tran vbh_v avg v(vbh) from=500n to=600n
meas tran vbl_v avg v(vbl) from=500n to=600n
meas tran vch_v avg v(vch) from=500n to=600n
meas tran vcl_v avg v(vcl) from=500n to=600n
meas tran supply avg v(vdd) from=500n to=600n
let vbh_margin_v = supply - vbh_v
let vbl_margin_v = vbl_v
let vch_margin_v = supply - vch_v
let vcl_margin_v = vcl_v
print vbh_v vbl_v vch_v vcl_v vbh_margin_v vbl_margin_v vch_margin_v vcl_margin_v

* the gates at stage 1's first amplify phase of the wake bench, against their settled level
meas tran vbh_wake avg v(vbh) from=100n to=125n
meas tran vbl_wake avg v(vbl) from=100n to=125n
meas tran vch_wake avg v(vch) from=100n to=125n
meas tran vcl_wake avg v(vcl) from=100n to=125n
let vbh_wake_error_mv = 1000*abs(vbh_wake - vbh_v)
let vbl_wake_error_mv = 1000*abs(vbl_wake - vbl_v)
let vch_wake_error_mv = 1000*abs(vch_wake - vch_v)
let vcl_wake_error_mv = 1000*abs(vcl_wake - vcl_v)
print vbh_wake_error_mv vbl_wake_error_mv vch_wake_error_mv vcl_wake_error_mv

* peak-to-peak ripple of the kicked gates
meas tran vbh_top max v(vbh) from=500n to=600n
meas tran vbh_bottom min v(vbh) from=500n to=600n
meas tran vbl_top max v(vbl) from=500n to=600n
meas tran vbl_bottom min v(vbl) from=500n to=600n
let vbh_ripple_mv = 1000*(vbh_top - vbh_bottom)
let vbl_ripple_mv = 1000*(vbl_top - vbl_bottom)
print vbh_ripple_mv vbl_ripple_mv

meas tran bias_current avg i(vddb) from=500n to=600n
let bias_power_uw = -1e6*bias_current*supply
print bias_power_uw
rusage all
.endc
.end
