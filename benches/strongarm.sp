StrongARM comparator testbench

* supplies and references
vsup vdd 0 {vdd}
vcm cm 0 {vdd/2}
vrp refps 0 {vdd/2+0.3}
vrn refms 0 {vdd/2-0.3}
rrp refp refps 200
rrn refm refms 200
crp refp 0 100f
crn refm 0 100f

* clock with 100 ps edges, rising at 25 ns
vclk clks 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclk clk clks 50

* differential input: vtest sets the level, vpre sends the first strobe the other way
vpre pre 0 pulse(-0.1 0 55n 1n 1n 1u)
vtest tst pre 0
etp inps cm tst 0 0.5
etm inms cm tst 0 -0.5
rinp inp inps 1k
rinm inm inms 1k
cinp inp 0 100f
cinm inm 0 100f

* comparator at zero threshold for the decision time
xzero inp inm cm cm clk zp zm vdd 0 strongarm kref=0.25

* comparator at +Vref/4 as used in the sub-ADC
.param kquarter=0.25
xquarter inp inm refp refm clk qp qm vdd 0 strongarm kref={kquarter}

* sub-ADC latch inputs as load
cqp qp 0 4f
cqm qm 0 4f
czp zp 0 4f
czm zm 0 4f

.control
set noaskquit
option noinit
save clk clks zp zm qp qm vdd i(vsup) i(vclk)

* find the threshold of the quarter comparator by bisection
let low = 0
let high = 0.3
let iteration = 0
while iteration < 14
  let middle = (low + high) / 2
  alter vtest dc = $&middle
  tran 20p 100n
  meas tran vq find v(qp) at=99n
  let half = v(vdd)[0] / 2
  if vq gt half
    let high = middle
  else
    let low = middle
  end
  let iteration = iteration + 1
end
let threshold = (low + high) / 2
let threshold_mv = threshold * 1000
echo "quarter_threshold_mv = $&threshold_mv"
set threshold = $&threshold

* find the offset of the zero-threshold comparator the same way
let low = -0.06
let high = 0.06
let iteration = 0
while iteration < 14
  let middle = (low + high) / 2
  alter vtest dc = $&middle
  tran 20p 100n
  meas tran vz find v(zp) at=99n
  let half = v(vdd)[0] / 2
  if vz gt half
    let high = middle
  else
    let low = middle
  end
  let iteration = iteration + 1
end
let offset_mv = 500 * (low + high)
echo "zero_offset_mv = $&offset_mv"
set offset = $&offset_mv

* decision time at 2 mV overdrive, both comparators in one run
let level = $threshold + 0.002
alter vtest dc = $&level
tran 5p 100n
let half = v(vdd)[0] / 2
meas tran tq trig v(clk) val=$&half rise=2 targ v(qp) val=$&half rise=1
let tq_ns = tq * 1e9
echo "decision_quarter_ns = $&tq_ns"

let level = $offset / 1000 + 0.002
alter vtest dc = $&level
tran 5p 100n
let half = v(vdd)[0] / 2
meas tran tz trig v(clk) val=$&half rise=2 targ v(zp) val=$&half rise=1
let tz_ns = tz * 1e9
echo "decision_zero_ns = $&tz_ns"

* supply and clock current over one full period, two comparators
meas tran isup avg i(vsup) from=50n to=100n
let clock_power = -v(clks) * i(vclk)
meas tran pclk avg clock_power from=50n to=100n
let supply_ua = -isup * 1e6 / 2
let clock_uw = pclk * 1e6 / 2
let power17_uw = 17 * (supply_ua * v(vdd)[0] + clock_uw)
echo "comparator_supply_ua = $&supply_ua"
echo "comparator_clock_uw = $&clock_uw"
echo "comparators_17_power_uw = $&power17_uw"
.endc

.end
