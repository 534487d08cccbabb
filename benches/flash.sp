Flash testbench

.include cells/flash.spice

* supplies and references
vsup vdd 0 {vdd}
vcm cm 0 {vdd/2}
vrp refps 0 {vdd/2+0.3}
vrn refms 0 {vdd/2-0.3}
rrp vrefp refps 50
rrn vrefn refms 50

* strobe, high 25 ns from 50 ns on
vphq phqs 0 pulse(0 {vdd} 50n 200p 200p 24.8n 50n)
rphq phq phqs 50

* dither codes 3, 0, 2 and 1, each set 20 ns before the first strobe of its group
vdither0 d0s 0 pwl(0n {vdd} 329.9n {vdd} 330.1n 0 929.9n 0 930.1n {vdd})
vdither1 d1s 0 pwl(0n {vdd} 329.9n {vdd} 330.1n 0 629.9n 0 630.1n {vdd} 929.9n {vdd} 930.1n 0)
rdither0 dither0 d0s 50
rdither1 dither1 d1s 50

* input 20 mV either side of each threshold, stepped 10 ns before its strobe
vtest tst 0 pwl(0n 0.095 90n 0.095 91n 0.055 140n 0.055 141n -0.505 190n -0.505 191n -0.545
+ 240n -0.545 241n -0.245 290n -0.245 291n -0.205 340n -0.205 341n 0.32 390n 0.32 391n 0.28
+ 440n 0.28 441n -0.28 490n -0.28 491n -0.32 540n -0.32 541n -0.02 590n -0.02 591n 0.02 640n 0.02
+ 641n 0.17 690n 0.17 691n 0.13 740n 0.13 741n -0.43 790n -0.43 791n -0.47 840n -0.47 841n -0.17
+ 890n -0.17 891n -0.13 940n -0.13 941n 0.245 990n 0.245 991n 0.205 1040n 0.205 1041n -0.355
+ 1090n -0.355 1091n -0.395 1140n -0.395 1141n -0.095 1190n -0.095 1191n -0.055)
etp inps cm tst 0 0.5
etm inms cm tst 0 -0.5
rinp inp inps 50
rinm inm inms 50

xdut inp inm vrefp vrefn phq dither0 dither1 f2 f1 f0 vdd 0 flash

* logic bridge inputs
cf2 f2 0 5f
cf1 f1 0 5f
cf0 f0 0 5f

.control
set noaskquit
option noinit
save phq f2 f1 f0 vdd vrefp vrefn i(vrp) i(vsup)
save xdut.high4 xdut.low15 xdut.high8 xdut.low11 xdut.high12 xdut.low7

* strobe list: dither code and input level of each strobe
compose codes values 3 3 3 3 3 3 0 0 0 0 0 0 2 2 2 2 2 2 1 1 1 1 1 1
compose levels values 0.095 0.055 (-0.505) (-0.545) (-0.245) (-0.205) 0.32 0.28 (-0.28) (-0.32) (-0.02) 0.02 0.17 0.13 (-0.43) (-0.47) (-0.17) (-0.13) 0.245 0.205 (-0.355) (-0.395) (-0.095) (-0.055)

echo "* flash size: 116 MOS (54 in the comparators), 38 rppd segments, 6 cap_cmim"
echo "running 24 strobes at 4 dither codes"
tran 50p 1250n

* count every check as wrong if the transient stopped early
let final_ns = 1e9 * time[length(time) - 1]
set final_ns = $&final_ns
if $final_ns lt 1249.9
  echo "transient stopped at $final_ns ns"
end

let ladder_ua = -1e6 * mean(i(vrp))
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
  let before = floor((50 + 50 * strobe - 0.1) / 0.05 + 0.5)
  let step = ladder_step[before]
  let miss = abs(lower_ref[before] - (-4 - code) * step)
  let worst_ref_mv = max(worst_ref_mv, 1000 * miss)
  let miss = abs(middle_ref[before] - (0 - code) * step)
  let worst_ref_mv = max(worst_ref_mv, 1000 * miss)
  let miss = abs(upper_ref[before] - (4 - code) * step)
  let worst_ref_mv = max(worst_ref_mv, 1000 * miss)

  foreach delay 26 49
    let index = floor((50 + 50 * strobe + $delay) / 0.05 + 0.5)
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
if $final_ns lt 1249.9
  let errors = 144
end
echo "reference_error_mv = $&worst_ref_mv"
echo "flash_threshold_errors = $&errors"
rusage all
.endc

.end
