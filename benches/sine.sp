Whole converter converting a near-full-scale sine after the test mode
.include benches/fixture.inc
.include benches/converter.inc

* Gear integration, since the trapezoidal run at typical stopped with "timestep too small" at
* 3.75 us once the comparators carried kick cancellers
.options method=gear

* 64 samples of 13 periods at 20 MS/s, -0.5 dBFS; before the sine the input is held at
* +75 mV for the test mode, and the sine starts from that level so the input has no step
.param fsig={13/64*20e6} amp={0.6*10**(-0.5/20)} tsine=1565n phase0={asin(0.075/amp)}

vsrc_en en_src 0 pwl(0 0 10n 0 10.1n {vdd})
rsrc_en en_src en 50
vsrc_tm tm_src 0 pwl(0 0 110n 0 110.1n {vdd} 1560n {vdd} 1560.1n 0)
rsrc_tm tm_src test_mode 50
bsrc_in in_src 0 v = time < tsine ? 0.075 : amp*sin(2*pi*fsig*(time - tsine) + phase0)
esrc_p inp_src 0 vol = 'v(vcm) + 0.5*v(in_src)'
esrc_m inm_src 0 vol = 'v(vcm) - 0.5*v(in_src)'
rsrc_p inp_src vinp 50
rsrc_m inm_src vinm 50

.control
set wr_singlescale
set wr_vecnames
save v(xadc.p1se) v(in_src) v(vdd) i(vdd) i(vsrc_rp) i(vsrc_rn) i(vsrc_cm) v(vcm) v(vrefp) v(vrefn)
+ v(xadc.o1p) v(xadc.o1m) v(xadc.o2p) v(xadc.o2m) v(xadc.o3p) v(xadc.o3m)
+ v(xadc.o4p) v(xadc.o4m) v(xadc.o5p) v(xadc.o5m) v(xadc.o6p) v(xadc.o6m)
tran 0.5n 4940n

* sampling instants: falls of stage 1's early sampling phase, samples 32 to 95,
* with the source's value at each
echo "time vin" > edges.txt
let n = 32
while n < 96
  meas tran edge when v(xadc.p1se)=0.6 fall=$&n
  meas tran source find v(in_src) at=$&edge
  echo "$&edge $&source" >> edges.txt
  let n = n + 1
end

* power from the supply and the references while the sine converts
meas tran isupply avg i(vdd) from=1600n to=4900n
meas tran irefp avg i(vsrc_rp) from=1600n to=4900n
meas tran irefn avg i(vsrc_rn) from=1600n to=4900n
meas tran icm avg i(vsrc_cm) from=1600n to=4900n
let supply_power_mw = -1000*isupply*v(vdd)[0]
let power_mw = supply_power_mw - 1000*(irefp*v(vrefp)[0] + irefn*v(vrefn)[0] + icm*v(vcm)[0])
print supply_power_mw power_mw

* output common mode of each stage at the end of its last amplify phase
let cm1 = (v(xadc.o1p) + v(xadc.o1m))/2 - v(vcm)
let cm2 = (v(xadc.o2p) + v(xadc.o2m))/2 - v(vcm)
let cm3 = (v(xadc.o3p) + v(xadc.o3m))/2 - v(vcm)
let cm4 = (v(xadc.o4p) + v(xadc.o4m))/2 - v(vcm)
let cm5 = (v(xadc.o5p) + v(xadc.o5m))/2 - v(vcm)
let cm6 = (v(xadc.o6p) + v(xadc.o6m))/2 - v(vcm)
meas tran stage1_cm_v find cm1 at=4874n
meas tran stage2_cm_v find cm2 at=4899n
meas tran stage3_cm_v find cm3 at=4874n
meas tran stage4_cm_v find cm4 at=4899n
meas tran stage5_cm_v find cm5 at=4874n
meas tran stage6_cm_v find cm6 at=4899n
rusage all
.endc
.end
