Varinga logic through d_cosim

.include benches/varinga_logic.inc

* Supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* Clock with falling edges at 50, 100, 150 ns
vclk clk 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
vreset rst_n 0 pwl(0 0 60n 0 60.1n {vdd})
vtest test_mode 0 pwl(0 0 1010n 0 1010.1n {vdd})

* Decisions: d1 = +1 for two samples, then 0 for two, until 900 ns
vd1h d1h 0 pwl(0 0 53n 0 53.1n {vdd} 153n {vdd} 153.1n 0 253n 0 253.1n {vdd}
+ 353n {vdd} 353.1n 0 453n 0 453.1n {vdd} 553n {vdd} 553.1n 0 653n 0 653.1n {vdd}
+ 753n {vdd} 753.1n 0 853n 0 853.1n {vdd} 903n {vdd} 903.1n 0)
vd1l d1l 0 0
vd2h d2h 0 0
vd2l d2l 0 {vdd}
vd3h d3h 0 0
vd3l d3l 0 0
vd4h d4h 0 {vdd}
vd4l d4l 0 0
vd5h d5h 0 0
vd5l d5l 0 0
vd6h d6h 0 0
vd6l d6l 0 {vdd}
vf0 f0 0 {vdd}
vf1 f1 0 {vdd}
vf2 f2 0 0

xlogic clk rst_n test_mode d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l d6h d6l
+ f0 f1 f2 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dither0 dither1
+ force1 fcode1 force2 fcode2 trim_done trim_error
+ w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w1_6 w1_7 w1_8 w1_9
+ w2_0 w2_1 w2_2 w2_3 w2_4 w2_5 w2_6 w2_7 w2_8 w2_9 vdd vss varinga_logic

.control
save vdd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 trim_done trim_error
+ w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w1_6 w1_7 w1_8 w1_9
+ w2_0 w2_1 w2_2 w2_3 w2_4 w2_5 w2_6 w2_7 w2_8 w2_9
tran 0.1n 2600n

* Read back the codes of the samples at 250 ns (d1 = +1) and 350 ns (d1 = 0)
* A failed measure keeps its old value, so each one starts from -1 and a
* miss makes the code -1.
let half = v(vdd)[length(time) - 1] / 2
let misses = 0
let expected = 166
foreach moment 440n 540n
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7
    let level = -1
    meas tran level find v(dout$bit) at=$moment > /dev/null
    if level lt 0
      let code = -1000
    end
    let code = code + weight * (level gt half)
    let weight = weight * 2
  end
  if code lt 0
    let code = -1
  end
  echo "cosim_dout_at_$moment = $&code"
  let misses = misses + (code ne expected)
  let expected = 102
end

* Read the pins at the end
* The decision sources ignore the force pins, so the test mode writes 0.00 to
* both weights and the last code is 134.
let last = length(time) - 1
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  let code = code + weight * (v(dout$bit)[last] gt half)
  let weight = weight * 2
end
let w1 = 0
let w2 = 0
let weight = 0.25
foreach bit 0 1 2 3 4 5 6 7 8 9
  let w1 = w1 + weight * (v(w1_$bit)[last] gt half)
  let w2 = w2 + weight * (v(w2_$bit)[last] gt half)
  let weight = weight * 2
end
let done = v(trim_done)[last] gt half
let error = v(trim_error)[last] gt half
let misses = misses + (code ne 134)
echo "cosim_dout_last = $&code"
echo "cosim_trim_done = $&done"
echo "cosim_trim_error = $&error"
echo "cosim_trim_w1 = $&w1"
echo "cosim_trim_w2 = $&w2"
echo "cosim_pattern_errors = $&misses"
rusage time
.endc

.end
