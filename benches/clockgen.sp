Clock generator testbench

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply
vsup vdd 0 {vdd}

* 20 MHz clock with falling edges at 50, 100, 150 ns
vclk clks 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclk clk clks 50

* enable at 10 ns, power-down from 312 ns, enable again at 413 ns
ven ens 0 pwl(0 0 10n 0 10.1n {vdd} 312n {vdd} 312.1n 0 413n 0 413.1n {vdd})
ren en ens 1k

xdut clk en p1s p1sb p1se p1seb p1q p1a p1ab p2s p2sb p2se p2seb p2q p2a p2ab vdd 0 clockgen

* switch gates of stages 1, 3 and 5 and of stages 2, 4 and 6, comparator tails and latches on q
cp1s p1s 0 200f
cp1sb p1sb 0 200f
cp1se p1se 0 200f
cp1seb p1seb 0 200f
cp1a p1a 0 200f
cp1ab p1ab 0 200f
cp1q p1q 0 40f
cp2s p2s 0 150f
cp2sb p2sb 0 150f
cp2se p2se 0 150f
cp2seb p2seb 0 150f
cp2a p2a 0 150f
cp2ab p2ab 0 150f
cp2q p2q 0 30f

.control
set noaskquit
option noinit
save clk en p1s p1sb p1se p1seb p1q p1a p1ab p2s p2sb p2se p2seb p2q p2a p2ab vdd i(vsup)
tran 10p 560n
let half = v(vdd)[0] / 2
let low_level = 0.1 * v(vdd)[0]
let high_level = 0.9 * v(vdd)[0]

* worst figures over every boundary, odd family first
* Every measure starts from a sentinel of -1 s, so a measure that finds no edge is counted.
let amplify_min = 1
let amplify_max = 0
let width_min = 1
let overlap_min = 1
let nonoverlap_min = 1
let sample_gap_min = 1
let full_gap_min = 1
let overlaps = 0
let strobe_max = 0
let decide_min = 1
let decide_max = 0
let se_to_s_min = 1
let se_to_s_max = 0
let missing = 0
foreach family 1 2
  if $family eq 1
    set own = 1
    set other = 2
    set starts = ( 40n 90n 140n 190n 240n 440n 490n )
  else
    set own = 2
    set other = 1
    set starts = ( 65n 115n 165n 215n 265n 465n 515n )
  end
  foreach start $starts
    let later = $start + 20n
    foreach name se_fall s_fall q_rise a_rise a_fall other_a_fall other_s_rise other_se_rise other_se_fall s_rise se_rise se_low other_s_start other_se_start
      let $name = -1
    end
    meas tran se_fall when v(p{$own}se)=$&half fall=1 td=$start
    meas tran s_fall when v(p{$own}s)=$&half fall=1 td=$start
    meas tran q_rise when v(p{$own}q)=$&half rise=1 td=$start
    meas tran a_rise when v(p{$own}a)=$&half rise=1 td=$start
    meas tran other_a_fall when v(p{$other}a)=$&half fall=1 td=$start
    meas tran other_s_rise when v(p{$other}s)=$&half rise=1 td=$start
    meas tran other_se_rise when v(p{$other}se)=$&half rise=1 td=$start
    meas tran other_se_fall when v(p{$other}se)=$&half fall=1 td=$&later
    meas tran a_fall when v(p{$own}a)=$&half fall=1 td=$&later
    meas tran s_rise when v(p{$own}s)=$&half rise=1 td=$&later
    meas tran se_rise when v(p{$own}se)=$&half rise=1 td=$&later
    meas tran se_low when v(p{$own}se)=$&low_level fall=1 td=$start
    meas tran other_s_start when v(p{$other}s)=$&low_level rise=1 td=$start
    meas tran other_se_start when v(p{$other}se)=$&low_level rise=1 td=$start
    foreach name se_fall s_fall q_rise a_rise a_fall other_a_fall other_s_rise other_se_rise other_se_fall s_rise se_rise se_low other_s_start other_se_start
      if $name lt 0
        echo "no edge for $name of family $own after $start"
        let missing = missing + 1
      end
    end

    * the other family samples only after this family's early phase has fallen
    let gap = other_s_rise - se_fall
    let gap = gap lt other_se_rise - se_fall ? gap : other_se_rise - se_fall
    let sample_gap_min = sample_gap_min lt gap ? sample_gap_min : gap
    if gap le 0
      let gap_ps = gap * 1e12
      echo "family $other samples $&gap_ps ps after the early phase of family $own falls, at the edge after $start"
      let overlaps = overlaps + 1
    end

    * the same from 10 % of the fall to 10 % of the rise
    let gap = other_s_start - se_low
    let gap = gap lt other_se_start - se_low ? gap : other_se_start - se_low
    let full_gap_min = full_gap_min lt gap ? full_gap_min : gap

    let amplify = other_se_fall - a_rise
    let amplify_min = amplify_min lt amplify ? amplify_min : amplify
    let amplify_max = amplify_max gt amplify ? amplify_max : amplify
    let width = a_fall - a_rise
    let width_min = width_min lt width ? width_min : width
    let overlap = other_a_fall - se_fall
    let overlap_min = overlap_min lt overlap ? overlap_min : overlap
    let gap = a_rise - s_fall
    let nonoverlap_min = nonoverlap_min lt gap ? nonoverlap_min : gap
    let gap = other_s_rise - other_a_fall
    let nonoverlap_min = nonoverlap_min lt gap ? nonoverlap_min : gap
    let gap = other_se_rise - other_a_fall
    let nonoverlap_min = nonoverlap_min lt gap ? nonoverlap_min : gap
    let gap = s_rise - a_fall
    let nonoverlap_min = nonoverlap_min lt gap ? nonoverlap_min : gap
    let gap = se_rise - a_fall
    let nonoverlap_min = nonoverlap_min lt gap ? nonoverlap_min : gap
    let strobe = abs(q_rise - se_fall)
    let strobe_max = strobe_max gt strobe ? strobe_max : strobe
    let decide = a_rise - q_rise
    let decide_min = decide_min lt decide ? decide_min : decide
    let decide_max = decide_max gt decide ? decide_max : decide
    let se_to_s = s_fall - se_fall
    let se_to_s_min = se_to_s_min lt se_to_s ? se_to_s_min : se_to_s
    let se_to_s_max = se_to_s_max gt se_to_s ? se_to_s_max : se_to_s
  end
end

* a missing edge voids every timing figure
if missing gt 0
  let sample_gap_min = -1e-9
  let full_gap_min = -1e-9
  let amplify_min = 0
  let width_min = 0
  let decide_min = 0
end
let sample_gap_min_ns = sample_gap_min * 1e9
let full_gap_min_ns = full_gap_min * 1e9
let amplify_min_ns = amplify_min * 1e9
let amplify_max_ns = amplify_max * 1e9
let phase_a_width_min_ns = width_min * 1e9
let se_to_other_a_min_ns = overlap_min * 1e9
let a_to_s_min_ns = nonoverlap_min * 1e9
let q_to_se_max_ns = strobe_max * 1e9
let q_to_a_min_ns = decide_min * 1e9
let q_to_a_max_ns = decide_max * 1e9
let se_to_s_min_ns = se_to_s_min * 1e9
let se_to_s_max_ns = se_to_s_max * 1e9
echo "se_fall_to_other_sample_min_ns = $&sample_gap_min_ns"
echo "se_low_to_other_start_min_ns = $&full_gap_min_ns"
echo "family_overlaps = $&overlaps"
echo "missing_edges = $&missing"
echo "amplify_min_ns = $&amplify_min_ns"
echo "amplify_max_ns = $&amplify_max_ns"
echo "phase_a_width_min_ns = $&phase_a_width_min_ns"
echo "se_fall_to_other_a_fall_min_ns = $&se_to_other_a_min_ns"
echo "a_to_s_nonoverlap_min_ns = $&a_to_s_min_ns"
echo "q_rise_to_se_fall_max_ns = $&q_to_se_max_ns"
echo "q_to_a_min_ns = $&q_to_a_min_ns"
echo "q_to_a_max_ns = $&q_to_a_max_ns"
echo "se_to_s_min_ns = $&se_to_s_min_ns"
echo "se_to_s_max_ns = $&se_to_s_max_ns"

* edges of the heaviest outputs
let p1se_fall = -1
let p1a_rise = -1
let p1sb_rise = -1
meas tran p1se_fall trig v(p1se) val=$&high_level fall=2 targ v(p1se) val=$&low_level fall=2
meas tran p1a_rise trig v(p1a) val=$&low_level rise=2 targ v(p1a) val=$&high_level rise=2
meas tran p1sb_rise trig v(p1sb) val=$&low_level rise=2 targ v(p1sb) val=$&high_level rise=2
if p1se_fall lt 0 or p1a_rise lt 0 or p1sb_rise lt 0
  echo "an edge of p1se, p1a or p1sb was not found"
end
let p1se_fall_ps = p1se_fall * 1e12
let p1a_rise_ps = p1a_rise * 1e12
let p1sb_rise_ps = p1sb_rise * 1e12
echo "p1se_fall_ps = $&p1se_fall_ps"
echo "p1a_rise_ps = $&p1a_rise_ps"
echo "p1sb_rise_ps = $&p1sb_rise_ps"

* parked levels while en is low
let park_error = 0
foreach node p1s p1se p2s p2se p1ab p2ab
  meas tran parked_low min v($node) from=330n to=410n
  let park_error = park_error gt v(vdd)[0] - parked_low ? park_error : v(vdd)[0] - parked_low
end
foreach node p1sb p1seb p2sb p2seb p1a p2a p1q p2q
  meas tran parked_high max v($node) from=330n to=410n
  let park_error = park_error gt parked_high ? park_error : parked_high
end
let park_error_mv = park_error * 1000
echo "parked_error_mv = $&park_error_mv"

* supply current while running and while parked
meas tran irun avg i(vsup) from=100n to=300n
meas tran ipark avg i(vsup) from=330n to=410n
let running_uw = -irun * v(vdd)[0] * 1e6
let parked_na = -ipark * 1e9
echo "running_power_uw = $&running_uw"
echo "parked_current_na = $&parked_na"
.endc

.end
