Ringamp loop gain of stage 1 and of the repeated cell
.include benches/fixture.inc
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

* resistor gates from the bias cell, enabled with the amplify phase
.include cells/ringamp_bias.spice
xbias on vbh vbl vch vcl vdd 0 ringamp_bias
cwire_bh vbh 0 50f
cwire_bl vbl 0 50f
cwire_ch vch 0 50f
cwire_cl vcl 0 50f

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
xfl o6p o6m vrefp vrefn off off off f2 f1 f0 on vdd 0 flash

* loop broken at the summing nodes: DC through 1 Gohm from the outputs, AC forced differentially
* the shift sources hold each output that far from its settled point, for the ends of the swing
.param shift=0
vsh1p o1p s1p dc {shift}
vsh1m o1m s1m dc {-shift}
vsh2p o6p s6p dc {shift}
vsh2m o6m s6m dc {-shift}
rdc1p xdut.sump s1p 1g
rdc1m xdut.summ s1m 1g
vac1p ac1p 0 dc 0 ac 0.5
vac1m ac1m 0 dc 0 ac -0.5
cbk1p ac1p xdut.sump 1
cbk1m ac1m xdut.summ 1
rdc2p xcell.sump s6p 1g
rdc2m xcell.summ s6m 1g
vac2p ac2p 0 dc 0 ac 0.5
vac2m ac2m 0 dc 0 ac -0.5
cbk2p ac2p xcell.sump 1
cbk2m ac2m xcell.summ 1

* operating point started at mid-supply: from ngspice's own start, gmin and source stepping fail
* at slow_cold with the drawn stage 1, and the transient fallback, with the summing nodes held at
* 0 V by the 1 F injection capacitors, lands the outputs at vdd
.nodeset v(o1p)={vdd/2} v(o1m)={vdd/2} v(xdut.sump)={vdd/2} v(xdut.summ)={vdd/2}
+ v(o6p)={vdd/2} v(o6m)={vdd/2} v(xcell.sump)={vdd/2} v(xcell.summ)={vdd/2}

* CMFB first-stage gates held at their auto-zero level for DC only
rdc1a xdut.xcore.xcm.ain xdut.xcore.xcm.mid 1g
rdc2a xcell.xcore.xcm.ain xcell.xcore.xcm.mid 1g

* output shorts, switched to 1 F only while the summing-node capacitance is measured
cshort1p o1p 0 1e-18
cshort1m o1m 0 1e-18
cshort2p o6p 0 1e-18
cshort2m o6m 0 1e-18

* reference MIM capacitors drawn as one Cf of each cell, for the corner's MIM density
vref1 cref1 0 dc 0 ac 1
xref1 cref1 0 cap_cmim w={sqrt(100/1.5)*1u} l={sqrt(100/1.5)*1u}
vref2 cref2 0 dc 0 ac 1
xref2 cref2 0 cap_cmim w={sqrt(50/1.5)*1u} l={sqrt(50/1.5)*1u}

.control
set wr_singlescale
set wr_vecnames
let k = 0

* Estimate each feedback factor as Cf over the summing node's capacitance, measured at 10 MHz
* and mid-swing with both outputs shorted. It takes in Cs, Cinj, the switches, the wiring and
* the input gates with the first stage's Miller gain at 10 MHz; Cf is a reference MIM of equal size.
alter cshort1p = 1
alter cshort1m = 1
alter cshort2p = 1
alter cshort2m = 1
ac lin 1 10meg 10meg
let omega = 2*pi*10e6
let sum_cap1_ff = 1e15*imag(-i(vac1p)/v(xdut.sump))/omega
let sum_cap2_ff = 1e15*imag(-i(vac2p)/v(xcell.sump))/omega
let beta1 = 1e15*imag(-i(vref1)/v(cref1))/omega/sum_cap1_ff
let beta2 = 1e15*imag(-i(vref2)/v(cref2))/omega/sum_cap2_ff
print sum_cap1_ff sum_cap2_ff beta1 beta2
set beta1 = "$&beta1"
set beta2 = "$&beta2"
alter cshort1p = 1e-18
alter cshort1m = 1e-18
alter cshort2p = 1e-18
alter cshort2m = 1e-18

* mid-swing, then each side 0.3 V up and down
foreach offset 0 0.3 -0.3
  alterparam shift = $offset
  reset
  op
  set index = "$&k"
  print v(o1p) v(o1m) v(o6p) v(o6m) v(vbh) v(vbl) v(vch) v(vcl)
  echo "$&v(o1p) $&v(o1m) $&v(o6p) $&v(o6m)" > swing_$index
  ac dec 40 1e4 1e10
  let t1 = -$beta1*(v(o1p)-v(o1m))
  let t2 = -$beta2*(v(o6p)-v(o6m))
  let t1re = real(t1)
  let t1im = imag(t1)
  let t2re = real(t2)
  let t2im = imag(t2)
  wrdata loop1_$index t1re t1im
  wrdata loop2_$index t2re t2im
  let k = k + 1
end
rusage all
.endc
.end
