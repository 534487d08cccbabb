Test-mode weights against the stage DAC steps, then a ramp
.include benches/fixture.inc
.include benches/converter.inc

* Gear integration, since trapezoidal runs at reltol 1e-3 stopped with "timestep too small"
* (wake at slow, +0.53 V, and trim at fast).
.options method=gear

* +75 mV for the test mode, then 16 levels over the full scale, one a sample;
* a level changes 5 ns after a rising clock edge, so it is steady while stage 1 samples
vsrc_en en_src 0 pwl(0 0 10n 0 10.1n {vdd})
rsrc_en en_src en 50
vsrc_tm tm_src 0 pwl(0 0 110n 0 110.1n {vdd} 1560n {vdd} 1560.1n 0)
rsrc_tm tm_src test_mode 50
bsrc_in in_src 0 v = time < 1575n ? 0.075 : -0.5625 + 0.075*min(15, floor((time - 1575n)/50n))
esrc_p inp_src 0 vol = 'v(vcm) + 0.5*v(in_src)'
esrc_m inm_src 0 vol = 'v(vcm) - 0.5*v(in_src)'
rsrc_p inp_src vinp 50
rsrc_m inm_src vinm 50

.control
set wr_singlescale
set wr_vecnames
save v(xadc.p1se) v(in_src) v(vdd) v(xadc.o1p) v(xadc.o1m) v(xadc.o2p) v(xadc.o2m)
+ v(force1) v(fcode1) v(force2) v(fcode2) v(dither0) v(dither1)
+ v(xadc.p1a) v(xadc.p2a) v(xadc.p2se) v(xadc.p1q) v(d3h) v(d3l)
tran 0.5n 2540n

* force and dither pins against the phases that they must keep out of
let force1 = v(force1)
let fcode1 = v(fcode1)
let force2 = v(force2)
let fcode2 = v(fcode2)
let dither0 = v(dither0)
let dither1 = v(dither1)
let p1a = v(xadc.p1a)
let p2a = v(xadc.p2a)
let p1se = v(xadc.p1se)
let p2se = v(xadc.p2se)
let p1q = v(xadc.p1q)
wrdata timing.txt force1 fcode1 force2 fcode2 dither0 dither1 p1a p2a p1se p2se p1q

* stage outputs, force pins and stage-3 decisions of every sample of the test mode
* stage 1 amplifies the sample taken at t until t + 25 ns, stage 2 until t + 50 ns, and
* stage 3 holds its decision from t + 50 ns while it amplifies
echo "time r1 r2 force1 fcode1 force2 fcode2 d3h d3l" > probe.txt
let n = 2
while n < 31
  meas tran edge when v(xadc.p1se)=0.6 fall=$&n
  let t1 = edge + 24n
  let t2 = edge + 49n
  let tf1 = edge + 10n
  let tf2 = edge + 35n
  meas tran r1 find v(xadc.o1p) at=$&t1
  meas tran s1 find v(xadc.o1m) at=$&t1
  meas tran r2 find v(xadc.o2p) at=$&t2
  meas tran s2 find v(xadc.o2m) at=$&t2
  meas tran f1 find v(force1) at=$&tf1
  meas tran c1 find v(fcode1) at=$&tf1
  meas tran f2 find v(force2) at=$&tf2
  meas tran c2 find v(fcode2) at=$&tf2
  let t3 = edge + 62n
  meas tran h3 find v(d3h) at=$&t3
  meas tran l3 find v(d3l) at=$&t3
  let d1 = r1 - s1
  let d2 = r2 - s2
  let b1 = f1 gt 0.6
  let b2 = c1 gt 0.6
  let b3 = f2 gt 0.6
  let b4 = c2 gt 0.6
  let b5 = h3 gt 0.6
  let b6 = l3 gt 0.6
  echo "$&edge $&d1 $&d2 $&b1 $&b2 $&b3 $&b4 $&b5 $&b6" >> probe.txt
  let n = n + 1
end

* the ramp, samples 32 to 47
echo "time vin" > edges.txt
let n = 32
while n < 48
  meas tran edge when v(xadc.p1se)=0.6 fall=$&n
  meas tran source find v(in_src) at=$&edge
  echo "$&edge $&source" >> edges.txt
  let n = n + 1
end
rusage all
.endc
.end
