Stage-1 settling from the parked ringamp
.include benches/fixture.inc
.include benches/bias.inc
.include cells/subadc.spice
.include cells/stage1.spice
.include cells/stage.spice

.param vin=0.14

* the first sample takes the input whose residue lies farthest from the judged one
.param residue={2*vin - (vin > 0.15 ? 0.6 : (vin < -0.15 ? -0.6 : 0))}
.param vprev={residue > 0 ? -0.59 : 0.59}

* two samples, then the clock stops low so the second amplify phase runs on for 1.5 us
* the extra rsrc_ck keeps the bench clock of the fixture on a dummy node
vsrc_ck ck_src 0 pwl(0 0 25n 0 25.1n {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0)
rsrc_ck ck_src ck 50
rload_clk clk 0 1meg

vsrc_en en_src 0 pwl(0 0 10n 0 10.1n {vdd})
rsrc_en en_src en 50
vsrc_p inp_src 0 pwl(0 {vdd/2 + vprev/2} 60n {vdd/2 + vprev/2} 60.2n {vdd/2 + vin/2})
vsrc_m inm_src 0 pwl(0 {vdd/2 - vprev/2} 60n {vdd/2 - vprev/2} 60.2n {vdd/2 - vin/2})
rsrc_p inp_src vinp 50
rsrc_m inm_src vinm 50

xclk ck en p1s p1sb p1se p1seb p1q p1a p1ab p2s p2sb p2se p2seb p2q p2a p2ab vdd 0 clockgen
xinv enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinn enb en 0 0 sg13_lv_nmos w=0.3u l=0.13u
xdut vinp vinm o1p o1m vrefp vrefn vcm p1s p1sb p1se p1a p1q en enb 0 0 d1h d1l vbh vbl vch vcl vdd 0 stage1
xs2 o1p o1m o2p o2m vrefp vrefn vcm p2s p2se p2a p2q en enb 0 0 d2h d2l vbh vbl vch vcl vdd 0 stage
xdp o2p vcm cap_cmim w=8.16u l=8.16u
xdm o2m vcm cap_cmim w=8.16u l=8.16u

.control
set wr_singlescale
set wr_vecnames
let k = 0
foreach input -0.59 -0.16 -0.14 0.14 0.16 0.59
  alterparam vin = $input
  reset
  tran 0.2n 1600n 0 2n
  meas tran phia when v(p1a)=0.6 rise=2
  let vdiff = v(vinp) - v(vinm)
  meas tran first find vdiff at=40n
  meas tran judged find vdiff at=90n
  echo "record $&k: first sample $&first V, judged input $&judged V"
  set index = "$&k"
  echo "$&phia" > start_$index
  wrdata settle_$index v(o1p,o1m)
  rusage all
  let k = k + 1
end
.endc
.end
