Sub-ADC testbench

.include cells/subadc.spice

* supplies and references
vsup vdd 0 {vdd}
vcm cm 0 {vdd/2}
vrp refps 0 {vdd/2+0.3}
vrn refms 0 {vdd/2-0.3}
rrp vrefp refps 200
rrn vrefn refms 200
crp vrefp 0 200f
crn vrefn 0 200f

* odd-family strobe and amplify phases as the clock generator makes them
vphq phqs 0 pulse(0 {vdd} 50.3n 100p 100p 24.9n 50n)
vpha phas 0 pulse(0 {vdd} 51.8n 100p 100p 23.8n 50n)
rphq phq phqs 100
rpha pha phas 100

* one input level a strobe, changed while the comparators reset, into the sampling capacitors of the stage
* The first four levels sit at the edges of the 30 mV budget around each threshold.
vlevel level 0 pwl(0 0 80n 0 80.1n 0.18 130n 0.18 130.1n 0.12 180n 0.12 180.1n -0.12
+ 230n -0.12 230.1n -0.18 280n -0.18 280.1n 0.3 330n 0.3 330.1n -0.3 380n -0.3 380.1n 0.3
+ 430n 0.3 430.1n 0 480n 0 480.1n -0.3)
etp inps cm level 0 0.5
etm inms cm level 0 -0.5
rinp inp inps 1k
rinm inm inms 1k
cinp inp 0 100f
cinm inm 0 100f

* force with fcode 1 at the strobe of 350 ns, fcode 0 at 400 ns
vforce forces 0 pwl(0 0 330n 0 330.1n {vdd} 430n {vdd} 430.1n 0)
vfcode fcodes 0 pwl(0 0 330n 0 330.1n {vdd} 380n {vdd} 380.1n 0)
rforce force forces 1k
rfcode fcode fcodes 1k

xdut inp inm vrefp vrefn phq pha force fcode dh dl vdd 0 subadc

* DAC switch gates and bridge input
cdh dh 0 50f
cdl dl 0 50f

.control
set noaskquit
option noinit
save phq pha dh dl vdd i(vsup) level

* decisions at the end of every amplify phase
tran 10p 560n
let half = v(vdd)[0] / 2
let cycle = 0
foreach label p180 p120 m120 m180 p300 m300_force1 p300_force0 zero m300
  let sample_time = 124e-9 + 50e-9 * cycle
  meas tran dh_level find v(dh) at=$&sample_time
  meas tran dl_level find v(dl) at=$&sample_time
  let code = (dh_level gt half) - (dl_level gt half)
  echo "code_{$label} = $&code"
  let cycle = cycle + 1
end

* output edge and delay from the strobe at +0.3 V
let low_level = 0.2 * half
let high_level = 1.8 * half
meas tran dh_rise trig v(dh) val=$&low_level td=299n rise=1 targ v(dh) val=$&high_level td=299n rise=1
meas tran dh_delay trig v(phq) val=$&half td=299n rise=1 targ v(dh) val=$&half td=299n rise=1
let dh_rise_ps = dh_rise * 1e12
let dh_delay_ns = dh_delay * 1e9
echo "dh_rise_ps = $&dh_rise_ps"
echo "dh_delay_ns = $&dh_delay_ns"
meas tran isup avg i(vsup) from=100n to=500n
let supply_ua = -isup * 1e6
echo "subadc_supply_ua = $&supply_ua"
.endc

.end
