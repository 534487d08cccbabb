Bootstrapped input switch: tracking error, on-resistance and gate stress

.subckt clkinv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends clkinv

vdd vdd 0 {vdd}
vsw vddsw 0 {vdd}

* clock: phs parked high until 50 ns, then high 23 ns of every 50 ns
vck ckraw 0 pulse({vdd} 0 50n 100p 100p 26.9n 50n)
rck ckraw ck 50
xck1 ck ckb vdd 0 clkinv
xck2 ckb phs vdd 0 clkinv
xck3 phs phsb vdd 0 clkinv

* enable rises at 20 ns, while phs is still parked high
ven enraw 0 pulse(0 {vdd} 20n 100p 100p 1 2)
ren enraw en 50

* sine input, 9.8 MHz full scale
vsig sig 0 sin({vdd/2} 0.3 9.8meg)
rsig sig in 50
xdut in out phs phsb en vddsw 0 bootstrap_switch
xload out 0 cap_cmim w=12.05u l=12.05u

* slow ramp into a resistive load for the on-resistance
vramp ramp 0 pwl(0 0.25 2.05u 0.95)
rramp ramp in2 50
xron in2 out2 phs phsb en vdd 0 bootstrap_switch
rron out2 0 20k

.control
save v(vddsw) v(in) v(out) v(in2) v(out2) v(phs) v(phsb) v(en) i(vsw)
+ v(xdut.gate) v(xdut.top) v(xdut.bot) v(xdut.ctl) v(xdut.ctlmid) v(xdut.mid) v(xdut.enb)
tran 50p 2.05u

* power-down current of the switch alone, from the operating point at t = 0
let sleep_current_na = -i(vsw)[0]*1e9
echo "sleep_current_na = $&sleep_current_na"

* Gate stress over every gate-source and gate-drain pair. Gate to bulk is left out,
* because the channel shields the oxide whenever the gate is above a rail.
let supply = vecmax(v(vddsw))
let vi = v(in)
let vo = v(out)
let gn = v(xdut.gate)
let tp = v(xdut.top)
let bt = v(xdut.bot)
let ct = v(xdut.ctl)
let cm = v(xdut.ctlmid)
let md = v(xdut.mid)
let eb = v(xdut.enb)
let ps = v(phs)
let pb = v(phsb)
let en = v(en)
let vd = ps*0 + supply
let worst = 0
foreach pair gn-vi gn-vo gn-vd gn-tp gn-bt gn-ct gn-en ps-en ct-tp eb-vi eb-vo eb-bt eb eb-md ps-ct ps-cm ps-bt ps-vd en-cm en-ct en-vd en-eb en pb-bt pb pb-md vd-md
  let stress = vecmax(abs($pair))
  if stress > worst
    let worst = stress
  end
end
let gate_stress_v = worst - supply
echo "gate_stress_v = $&gate_stress_v"

* tracking windows, 5 ns after each phs rise to 0.2 ns before its fall
linearize v(in) v(out) v(in2) v(out2)
let t = time
let phase = t/50n - floor(t/50n)
let window = (phase ge 0.64) * (phase le 0.996) * (t ge 30n)

* least-squares sine fit of the held node against the source
let wt = 2*pi*9.8e6*t
let s = sin(wt)
let c = cos(wt)
let y = v(out)
let n1 = mean(window)
let ns = mean(window*s)
let nc = mean(window*c)
let nss = mean(window*s*s)
let nsc = mean(window*s*c)
let ncc = mean(window*c*c)
let ny = mean(window*y)
let nys = mean(window*y*s)
let nyc = mean(window*y*c)
let det = nss*(ncc*n1 - nc*nc) - nsc*(nsc*n1 - nc*ns) + ns*(nsc*nc - ncc*ns)
let fa = (nys*(ncc*n1 - nc*nc) - nsc*(nyc*n1 - nc*ny) + ns*(nyc*nc - ncc*ny))/det
let fb = (nss*(nyc*n1 - nc*ny) - nys*(nsc*n1 - nc*ns) + ns*(nsc*ny - nyc*ns))/det
let fd = (nss*(ncc*ny - nyc*nc) - nsc*(nsc*ny - nyc*ns) + nys*(nsc*nc - ncc*ns))/det
let deviation = window*(y - fa*s - fb*c - fd)
let tracking_error_mv = vecmax(abs(deviation))*1e3
let tracking_gain = sqrt(fa*fa + fb*fb)/0.3
let tracking_delay_ps = -atan(fb/fa)/(2*pi*9.8e6)*1e12
echo "tracking_error_mv = $&tracking_error_mv"
echo "tracking_gain = $&tracking_gain"
echo "tracking_delay_ps = $&tracking_delay_ps"

* on-resistance from 0.3 to 0.9 V in the same windows
let span = window * (v(in2) ge 0.3) * (v(in2) le 0.9)
let ron = (v(in2) - v(out2))*20e3/v(out2)
let ron_max_ohm = vecmax(span*ron)
let ron_min_ohm = vecmin(span*ron + (1 - span)*1e9)
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_min_ohm = $&ron_min_ohm"
.endc
.end
