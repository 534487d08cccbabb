Stage-2 sub-ADC thresholds behind stage 1
.include benches/fixture.inc
.include benches/bias.inc
.include cells/subadc.spice
.include cells/stage1.spice
.include cells/stage.spice

* input levels of the upper and lower searches, in volts at the stage-1 input
.param upper=0.07 lower=-0.07

* wake at 10 ns
vsrc_en en_src 0 pwl(0 0 10n 0 10.1n {vdd})
rsrc_en en_src en 50

* input alternates between the two levels, each held for one sample
* A level changes 5 ns after a falling clock edge, so it is steady while stage 1 samples. The
* source has its own mid level, not the chip's VCM.
vsrc_p inp_src 0 pulse({vdd/2 + upper/2} {vdd/2 + lower/2} 55n 1n 1n 49n 100n)
vsrc_m inm_src 0 pulse({vdd/2 - upper/2} {vdd/2 - lower/2} 55n 1n 1n 49n 100n)
rsrc_p inp_src vinp 50
rsrc_m inm_src vinm 50

xclk clk en p1s p1sb p1se p1seb p1q p1a p1ab p2s p2sb p2se p2seb p2q p2a p2ab vdd 0 clockgen
xinv enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinn enb en 0 0 sg13_lv_nmos w=0.3u l=0.13u
xdut vinp vinm o1p o1m vrefp vrefn vcm p1s p1sb p1se p1a p1q en enb 0 0 d1h d1l vbh vbl vch vcl vdd 0 stage1

* stage 2 as the load, with a next-stage dummy on its own outputs
xs2 o1p o1m o2p o2m vrefp vrefn vcm p2s p2se p2a p2q en enb 0 0 d2h d2l vbh vbl vch vcl vdd 0 stage
xdp o2p vcm cap_cmim w=8.16u l=8.16u
xdm o2m vcm cap_cmim w=8.16u l=8.16u

.control
save vdd o1p o1m d2h d2l p2q
echo "stage-2 thresholds: 8 bisection steps, stage 1 at upper and lower levels in turn"

* search both thresholds at once
* The third sample holds the upper level and the fourth the lower one. Stage 2 strobes them at
* the rising clock edges of 175 and 225 ns; its residue input is read 0.2 ns before each edge and
* its decisions 20 ns after.
let upper_low = 0
let upper_high = 0.14
let lower_low = -0.14
let lower_high = 0
let upper_above = 1
let upper_below = -1
let lower_above = 1
let lower_below = -1
let runs_failed = 0
let step = 0
while step < 8
  let upper_level = (upper_low + upper_high) / 2
  let lower_level = (lower_low + lower_high) / 2
  alterparam upper = $&upper_level
  alterparam lower = $&lower_level
  reset
  tran 0.5n 245n
  rusage all
  let half = v(vdd)[0] / 2
  let residue = v(o1p) - v(o1m)

  * sentinels show a measure that failed
  let upper_residue = 10
  let lower_residue = 10
  let upper_decision = -1
  let lower_decision = -1
  meas tran upper_residue find residue at=174.8n
  meas tran lower_residue find residue at=224.8n
  meas tran upper_decision find v(d2h) at=194n
  meas tran lower_decision find v(d2l) at=244n
  if upper_residue gt 5 or lower_residue gt 5 or upper_decision lt -0.5 or lower_decision lt -0.5
    echo "step $&step: the transient did not reach the reads, search stopped"
    let runs_failed = runs_failed + 1
    break
  end

  * move each bracket
  if upper_decision gt half
    let upper_high = upper_level
    let upper_above = upper_residue lt upper_above ? upper_residue : upper_above
  else
    let upper_low = upper_level
    let upper_below = upper_residue gt upper_below ? upper_residue : upper_below
  end
  if lower_decision gt half
    let lower_low = lower_level
    let lower_below = lower_residue gt lower_below ? lower_residue : lower_below
  else
    let lower_high = lower_level
    let lower_above = lower_residue lt lower_above ? lower_residue : lower_above
  end
  let upper_mv = 1000 * upper_residue
  let lower_mv = 1000 * lower_residue
  echo "step $&step: residue $&upper_mv mV d2h $&upper_decision, residue $&lower_mv mV d2l $&lower_decision"
  let step = step + 1
end

* a threshold counts only when both sides of it were seen
let threshold_errors = runs_failed
if upper_above gt 0.99 or upper_below lt -0.99
  echo "upper threshold outside the searched range"
  let threshold_errors = threshold_errors + 1
end
if lower_above gt 0.99 or lower_below lt -0.99
  echo "lower threshold outside the searched range"
  let threshold_errors = threshold_errors + 1
end
if upper_above lt upper_below or lower_above lt lower_below
  echo "the decisions do not follow the stage-1 residue, so no threshold lies between them"
  let threshold_errors = threshold_errors + 1
end
let upper_threshold_mv = 500 * (upper_above + upper_below)
let lower_threshold_mv = 500 * (lower_above + lower_below)
let upper_resolution_mv = 1000 * (upper_above - upper_below)
let lower_resolution_mv = 1000 * (lower_above - lower_below)
let upper_input_mv = 500 * (upper_low + upper_high)
let lower_input_mv = 500 * (lower_low + lower_high)
if abs(upper_threshold_mv - 150) gt 30
  let threshold_errors = threshold_errors + 1
end
if abs(lower_threshold_mv + 150) gt 30
  let threshold_errors = threshold_errors + 1
end

* kick of the strobe on the stage-1 outputs, last run
let common = (v(o1p) + v(o1m)) / 2
let kick_errors = 0
foreach edge 175 225
  let edge_time = $edge * 1e-9
  let read_time = edge_time - 0.2e-9
  let window_end = edge_time + 3e-9
  let before = 10
  let lowest = 10
  let lowest_time = 0
  let residue_before = 10
  let residue_kicked = 10
  meas tran before find common at=$&read_time
  meas tran residue_before find residue at=$&read_time
  meas tran lowest min common from=$&edge_time to=$&window_end
  meas tran lowest_time min_at common from=$&edge_time to=$&window_end
  meas tran residue_kicked find residue at=$&lowest_time
  if before gt 5 or lowest gt 5 or residue_before gt 5 or residue_kicked gt 5 or lowest_time lt edge_time
    let kick_errors = kick_errors + 1
  end
  let kick_common_{$edge} = 1000 * (before - lowest)
  let kick_difference_{$edge} = 100 * (1 - residue_kicked / residue_before)
end
let threshold_errors = threshold_errors + kick_errors
let kick_common_upper_mv = kick_common_175
let kick_common_lower_mv = kick_common_225
let kick_difference_upper_pct = kick_difference_175
let kick_difference_lower_pct = kick_difference_225

echo "upper_threshold_mv = $&upper_threshold_mv"
echo "lower_threshold_mv = $&lower_threshold_mv"
echo "upper_resolution_mv = $&upper_resolution_mv"
echo "lower_resolution_mv = $&lower_resolution_mv"
echo "upper_input_mv = $&upper_input_mv"
echo "lower_input_mv = $&lower_input_mv"
echo "kick_common_upper_mv = $&kick_common_upper_mv"
echo "kick_common_lower_mv = $&kick_common_lower_mv"
echo "kick_difference_upper_pct = $&kick_difference_upper_pct"
echo "kick_difference_lower_pct = $&kick_difference_lower_pct"
echo "threshold_errors = $&threshold_errors"
.endc
.end
