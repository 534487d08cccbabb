Output common mode with the input common mode 100 mV off
.include benches/fixture.inc
.include benches/bias.inc
.include cells/subadc.spice
.include cells/stage1.spice
.include cells/stage.spice

vsrc_en en_src 0 pwl(0 0 10n 0 10.1n {vdd})
rsrc_en en_src en 50

* Stage 1 from the converter input, the repeated cell straight from the bench on the even phases.
* The levels and the input common mode are written by the control section.
vsrc_p inp_src 0 pwl(0 {vdd/2} 1n {vdd/2})
vsrc_m inm_src 0 pwl(0 {vdd/2} 1n {vdd/2})
rsrc_p inp_src vinp 50
rsrc_m inm_src vinm 50
vsrc_cq cp_src 0 pwl(0 {vdd/2} 1n {vdd/2})
vsrc_cn cmm_src 0 pwl(0 {vdd/2} 1n {vdd/2})
rsrc_cq cp_src c1p 200
rsrc_cn cmm_src c1m 200

xclk clk en p1s p1sb p1se p1seb p1q p1a p1ab p2s p2sb p2se p2seb p2q p2a p2ab vdd 0 clockgen
xinv enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinn enb en 0 0 sg13_lv_nmos w=0.3u l=0.13u
xdut vinp vinm o1p o1m vrefp vrefn vcm p1s p1sb p1se p1a p1q en enb 0 0 d1h d1l vbh vbl vch vcl vdd 0 stage1
xs2 o1p o1m o2p o2m vrefp vrefn vcm p2s p2se p2a p2q en enb 0 0 d2h d2l vbh vbl vch vcl vdd 0 stage
xdp o2p vcm cap_cmim w=8.16u l=8.16u
xdm o2m vcm cap_cmim w=8.16u l=8.16u

* the cell drives a real next stage on the odd phases, so its kick is in the record
xcell c1p c1m c2p c2m vrefp vrefn vcm p2s p2se p2a p2q en enb 0 0 dch dcl vbh vbl vch vcl vdd 0 stage
xcnext c2p c2m c3p c3m vrefp vrefn vcm p1s p1se p1a p1q en enb 0 0 dc3h dc3l vbh vbl vch vcl vdd 0 stage
xcdp c3p vcm cap_cmim w=8.16u l=8.16u
xcdm c3m vcm cap_cmim w=8.16u l=8.16u

.control
set wr_singlescale
set wr_vecnames

* Differential levels over the full scale, each of the other sign from the one before (negative
* values in brackets, or compose reads them as differences). The first three wake the loops; the
* next ten are judged: every magnitude of both signs, and -0.55 V after +0.3 V. Stage 1's sample n
* is taken at 50n+50 ns and amplified until 50n+75 ns; its level is set 5 ns into the amplify
* phase before, with 0.2 ns edges. The cell takes the same levels 25 ns later.
compose levels values 0.1 (-0.1) 0.3 (-0.55) 0.55 (-0.3) 0.1 (-0.1) 0.45 (-0.45) 0.6 (-0.6) 0.3
let count = length(levels)
let first = 3
let tstop = 50n*count + 55n
let half = @vdd[dc]/2
let points_p = vector(4*count)
let points_m = vector(4*count)

* the cell's points are stage 1's with 25 ns added to each time, the even entries
let index = vector(4*count)
let shift = 25n*(index - 2*floor(index/2) lt 0.5)

let worst1 = 0
let worst2 = 0
let failed = 0
echo "offset level stage1_mv cell_mv" > cmfb.txt
foreach offset 0.1 -0.1
  let common = half + $offset
  let previous = 0
  let n = 0
  while n < count
    let start = 50n*n + 5n
    let level = levels[n]
    let points_p[4*n] = start
    let points_p[4*n+1] = common + previous/2
    let points_p[4*n+2] = start + 0.2n
    let points_p[4*n+3] = common + level/2
    let points_m[4*n] = start
    let points_m[4*n+1] = common - previous/2
    let points_m[4*n+2] = start + 0.2n
    let points_m[4*n+3] = common - level/2
    let previous = level
    let n = n + 1
  end
  let points_cq = points_p + shift
  let points_cn = points_m + shift
  reset
  alter @vsrc_p[pwl] = points_p
  alter @vsrc_m[pwl] = points_m
  alter @vsrc_cq[pwl] = points_cq
  alter @vsrc_cn[pwl] = points_cn
  tran 0.5n $&tstop
  rusage all
  let cm1 = abs((v(o1p) + v(o1m))/2 - v(vcm))
  let cm2 = abs((v(c2p) + v(c2m))/2 - v(vcm))

* last 2 ns of each judged amplify phase, a negative sentinel before each measure
  let n = first
  while n < count
    let t1 = 50n*n + 72.5n
    let t1e = t1 + 2n
    let t2 = t1 + 25n
    let t2e = t2 + 2n
    let e1 = -1
    let e2 = -1
    meas tran e1 max cm1 from=$&t1 to=$&t1e
    meas tran e2 max cm2 from=$&t2 to=$&t2e
    let failed = failed + (e1 lt 0) + (e2 lt 0)
    let worst1 = worst1 + (e1 - worst1)*(e1 gt worst1)
    let worst2 = worst2 + (e2 - worst2)*(e2 gt worst2)
    let level = levels[n]
    let mv1 = 1000*e1
    let mv2 = 1000*e2
    echo "$offset $&level $&mv1 $&mv2" >> cmfb.txt
    let n = n + 1
  end
end
if failed gt 0
  echo "cmfb: $&failed measures failed, no figure"
else
  let cm_error_mv = 1000*worst1
  let stage_cm_error_mv = 1000*worst2
  print cm_error_mv stage_cm_error_mv
end
.endc
.end
