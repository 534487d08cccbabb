Ringamp loop gain of stage 1 and of the repeated cell
.include benches/fixture.inc
.include benches/bias.inc
.include cells/subadc.spice
.include cells/stage.spice
.include cells/flash.spice
.include cells/mdac.spice
.include cells/strongarm.spice


* amplify phase held on, decision 0
vsrc_on on_src 0 {vdd}
rsrc_on on_src on 50
vsrc_off off_src 0 0
rsrc_off off_src off 50

* stage 1 with stage 2 sampling its output
xdut vinp vinm o1p o1m vrefp vrefn vcm off off off off on on off vbh vbl vch vcl vdd 0 mdac1
rin_p vinp vcm 1k
rin_m vinm vcm 1k
xs2 o1p o1m o2p o2m vrefp vrefn vcm on on off off on off off off d2h d2l vbh vbl vch vcl vdd 0 stage
xd2p o2p vcm cap_cmim w=8.16u l=8.16u
xd2m o2m vcm cap_cmim w=8.16u l=8.16u

* repeated cell with its lightest load, the stage-6 dummy and the flash
xcell o5p o5m o6p o6m vrefp vrefn vcm off off off off on on off vbh vbl vch vcl vdd 0 mdac
rin5_p o5p vcm 1k
rin5_m o5m vcm 1k
xd6p o6p vcm cap_cmim w=8.16u l=8.16u
xd6m o6m vcm cap_cmim w=8.16u l=8.16u
xfl o6p o6m vrefp vrefn off off off f2 f1 f0 vdd 0 flash

* loop broken at the summing nodes: DC through 1 Gohm from the outputs, AC forced differentially
rdc1p xdut.sump o1p 1g
rdc1m xdut.summ o1m 1g
vac1p ac1p 0 dc 0 ac 0.5
vac1m ac1m 0 dc 0 ac -0.5
cbk1p ac1p xdut.sump 1
cbk1m ac1m xdut.summ 1
rdc2p xcell.sump o6p 1g
rdc2m xcell.summ o6m 1g
vac2p ac2p 0 dc 0 ac 0.5
vac2m ac2m 0 dc 0 ac -0.5
cbk2p ac2p xcell.sump 1
cbk2m ac2m xcell.summ 1

* CMFB sense nodes held at VCM for DC only
rdc1s xdut.xcore.xcm.sense vcm 1g
rdc1a xdut.xcore.xcm.ain xdut.xcore.xcm.mid 1g
rdc2s xcell.xcore.xcm.sense vcm 1g
rdc2a xcell.xcore.xcm.ain xcell.xcore.xcm.mid 1g

.control
set wr_singlescale
set wr_vecnames
op
print v(o1p) v(o1m) v(o6p) v(o6m)
ac dec 40 1e4 1e10

* feedback factors of the networks in mdac1 and mdac (Cs, Cf, Cinj, and a summing-node
* parasitic estimated as 3 fF of wiring plus the first inverter's gates)
let beta1 = 100/(100 + 100 + 70 + 8)
let beta2 = 50/(50 + 50 + 35 + 6)
let t1 = -beta1*(v(o1p)-v(o1m))
let t2 = -beta2*(v(o6p)-v(o6m))
let t1re = real(t1)
let t1im = imag(t1)
let t2re = real(t2)
let t2im = imag(t2)
wrdata loop1.txt t1re t1im
wrdata loop2.txt t2re t2im
rusage all
.endc
.end
