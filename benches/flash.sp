Flash testbench

.include cells/flash.spice

* supplies and references
vsup vdd 0 {vdd}
vcm cm 0 {vdd/2}
vrp refps 0 {vdd/2+0.3}
vrn refms 0 {vdd/2-0.3}
rrp vrefp refps 50
rrn vrefn refms 50

* enable from 60 ns, so the first 50 ns show the rest state
ven ens 0 pwl(0 0 60n 0 60.1n {vdd})
ren en ens 50

* strobe, high 25 ns from 150 ns on
vphq phqs 0 pulse(0 {vdd} 150n 200p 200p 24.8n 50n)
rphq phq phqs 50

* dither codes 3, 0, 2 and 1, each set 20 ns before the first strobe of its group
vdither0 d0s 0 pwl(0n {vdd} 429.9n {vdd} 430.1n 0 1029.9n 0 1030.1n {vdd})
vdither1 d1s 0 pwl(0n {vdd} 429.9n {vdd} 430.1n 0 729.9n 0 730.1n {vdd} 1029.9n {vdd} 1030.1n 0)
rdither0 dither0 d0s 50
rdither1 dither1 d1s 50

* input 20 mV either side of each threshold, stepped 10 ns before its strobe
vtest tst 0 pwl(0n 0.095 190n 0.095 191n 0.055 240n 0.055 241n -0.505 290n -0.505 291n -0.545 340n
+ -0.545 341n -0.245 390n -0.245 391n -0.205 440n -0.205 441n 0.32 490n 0.32 491n 0.28 540n 0.28
+ 541n -0.28 590n -0.28 591n -0.32 640n -0.32 641n -0.02 690n -0.02 691n 0.02 740n 0.02 741n 0.17
+ 790n 0.17 791n 0.13 840n 0.13 841n -0.43 890n -0.43 891n -0.47 940n -0.47 941n -0.17 990n -0.17
+ 991n -0.13 1040n -0.13 1041n 0.245 1090n 0.245 1091n 0.205 1140n 0.205 1141n -0.355 1190n -0.355
+ 1191n -0.395 1240n -0.395 1241n -0.095 1290n -0.095 1291n -0.055)
etp inps cm tst 0 0.5
etm inms cm tst 0 -0.5
rinp inp inps 50
rinm inm inms 50

xdut inp inm vrefp vrefn phq dither0 dither1 f2 f1 f0 en vdd 0 flash

* logic bridge inputs
cf2 f2 0 5f
cf1 f1 0 5f
cf0 f0 0 5f

.control
set noaskquit
option noinit
save phq f2 f1 f0 vdd vrefp vrefn en i(vrp) i(vrn) i(vsup)
save xdut.high4 xdut.low15 xdut.high8 xdut.low11 xdut.high12 xdut.low7

* strobe list: dither code and input level of each strobe
compose codes values 3 3 3 3 3 3 0 0 0 0 0 0 2 2 2 2 2 2 1 1 1 1 1 1
compose levels values 0.095 0.055 (-0.505) (-0.545) (-0.245) (-0.205) 0.32 0.28 (-0.28) (-0.32) (-0.02) 0.02 0.17 0.13 (-0.43) (-0.47) (-0.17) (-0.13) 0.245 0.205 (-0.355) (-0.395) (-0.095) (-0.055)

echo "* flash size: 125 MOS (51 in the comparators), 38 rppd segments, 6 cap_cmim"
echo "running 24 strobes at 4 dither codes"
tran 50p 1350n

* count every check as wrong if the transient stopped early
let final_ns = 1e9 * time[length(time) - 1]
set final_ns = $&final_ns
if $final_ns lt 1349.9
  echo "transient stopped at $final_ns ns"
end

* currents while en is low, and the ladder current once enabled
let sleep_vrefp = 1
let sleep_vrefn = 1
let sleep_vdd = 1
let running_vrefp = 1
meas tran sleep_vrefp avg i(vrp) from=10n to=50n
meas tran sleep_vrefn avg i(vrn) from=10n to=50n
meas tran sleep_vdd avg i(vsup) from=10n to=50n
meas tran running_vrefp avg i(vrp) from=200n to=1300n
let sleep_vrefp_na = -1e9 * sleep_vrefp
let sleep_vrefn_na = -1e9 * sleep_vrefn
let sleep_vdd_na = -1e9 * sleep_vdd
let ladder_ua = -1e6 * running_vrefp
echo "sleep_vrefp_na = $&sleep_vrefp_na"
echo "sleep_vrefn_na = $&sleep_vrefn_na"
echo "sleep_vdd_na = $&sleep_vdd_na"
echo "ladder_current_ua = $&ladder_ua"
linearize phq f2 f1 f0 vdd vrefp vrefn xdut.high4 xdut.low15 xdut.high8 xdut.low11 xdut.high12 xdut.low7
let lower_ref = v(xdut.high4) - v(xdut.low15)
let middle_ref = v(xdut.high8) - v(xdut.low11)
let upper_ref = v(xdut.high12) - v(xdut.low7)
let ladder_step = (v(vrefp) - v(vrefn)) / 8
let half = v(vdd)[0] / 2

* check f0, f1, f2 as the logic samples them and just before the next strobe
let errors = 0
let worst_ref_mv = 0
let strobe = 0
while strobe lt 24
  let code = codes[strobe]
  let level = levels[strobe]

  * reference difference of each comparator just before the strobe
  let before = floor((150 + 50 * strobe - 0.1) / 0.05 + 0.5)
  let step = ladder_step[before]
  let miss = abs(lower_ref[before] - (-4 - code) * step)
  let worst_ref_mv = max(worst_ref_mv, 1000 * miss)
  let miss = abs(middle_ref[before] - (0 - code) * step)
  let worst_ref_mv = max(worst_ref_mv, 1000 * miss)
  let miss = abs(upper_ref[before] - (4 - code) * step)
  let worst_ref_mv = max(worst_ref_mv, 1000 * miss)

  foreach delay 26 49
    let index = floor((150 + 50 * strobe + $delay) / 0.05 + 0.5)
    let position = -1
    while position lt 2
      let threshold = (4 * position - code) * 0.075
      if position eq -1
        let out = v(f0)[index]
      end
      if position eq 0
        let out = v(f1)[index]
      end
      if position eq 1
        let out = v(f2)[index]
      end
      let expected = level gt threshold
      let got = out gt half
      if expected ne got
        let errors = errors + 1
        let threshold_mv = 1000 * threshold
        let level_mv = 1000 * level
        echo "wrong decision: code $&code threshold $&threshold_mv mV input $&level_mv mV at strobe $&strobe + $delay ns"
      end
      let position = position + 1
    end
  end
  let strobe = strobe + 1
end
if $final_ns lt 1349.9
  let errors = 144
end
echo "reference_error_mv = $&worst_ref_mv"
echo "flash_threshold_errors = $&errors"
rusage all
.endc

.end
