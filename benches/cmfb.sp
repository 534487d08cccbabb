Output common mode with the input common mode 100 mV off
.include benches/fixture.inc
.include benches/bias.inc
.include cells/subadc.spice
.include cells/stage1.spice
.include cells/stage.spice

.param cmoff=0.1 vin=0.3

vsrc_en en_src 0 pwl(0 0 10n 0 10.1n {vdd})
rsrc_en en_src en 50

* stage 1 from the converter input
vsrc_p inp_src 0 {vdd/2 + cmoff + vin/2}
vsrc_m inm_src 0 {vdd/2 + cmoff - vin/2}
rsrc_p inp_src vinp 50
rsrc_m inm_src vinm 50

* repeated cell driven straight from the bench, on the even phases
vsrc_cq cp_src 0 {vdd/2 + cmoff + vin/2}
vsrc_cn cmm_src 0 {vdd/2 + cmoff - vin/2}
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
let worst1 = 0
let worst2 = 0
foreach offset 0.1 -0.1
  alterparam cmoff = $offset
  reset
  tran 0.5n 300n
  let cm1 = abs((v(o1p) + v(o1m))/2 - v(vcm))
  let cm2 = abs((v(c2p) + v(c2m))/2 - v(vcm))

* last 2 ns of the fourth and fifth amplify phases of each stage
  meas tran e1a max cm1 from=222.5n to=224.5n
  meas tran e1b max cm1 from=272.5n to=274.5n
  meas tran e2a max cm2 from=247.5n to=249.5n
  meas tran e2b max cm2 from=297.5n to=299.5n
  let worst1 = worst1 + (e1a - worst1)*(e1a gt worst1)
  let worst1 = worst1 + (e1b - worst1)*(e1b gt worst1)
  let worst2 = worst2 + (e2a - worst2)*(e2a gt worst2)
  let worst2 = worst2 + (e2b - worst2)*(e2b gt worst2)
end
let cm_error_mv = 1000*worst1
let stage_cm_error_mv = 1000*worst2
print cm_error_mv stage_cm_error_mv
rusage all
.endc
.end
