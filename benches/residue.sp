Stage-1 residue over the full scale
.include benches/fixture.inc
.include benches/bias.inc
.include cells/subadc.spice
.include cells/stage1.spice
.include cells/stage.spice

* wake at 10 ns
vsrc_en en_src 0 pwl(0 0 10n 0 10.1n {vdd})
rsrc_en en_src en 50

* input pair around a fixed vdd/2, levels written by the control section
vsrc_p inp_src 0 pwl(0 {vdd/2} 1n {vdd/2})
vsrc_m inm_src 0 pwl(0 {vdd/2} 1n {vdd/2})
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
set wr_singlescale
set wr_vecnames

* Step through the 33 levels from -0.6 to +0.6 V sixteen places apart (mod 33), so every
* sample jumps about half the range from the one before and memory between samples shows.
* Sample n is taken at 50n+50 ns; its level is set 5 ns after the rising clock edge before
* it, with 0.2 ns edges.
let common = @vdd[dc]/2
let points_p = vector(132)
let points_m = vector(132)
let previous = -0.6
let n = 0
while n < 33
  let index = n*16 - 33*floor(n*16/33)
  let level = -0.6 + 0.0375*index
  let start = 50n*n + 5n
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
alter @vsrc_p[pwl] = points_p
alter @vsrc_m[pwl] = points_m

tran 0.5n 1730n
rusage all

* read each residue 1 ns before stage 2 samples, and the decision behind it
let vres = v(o1p) - v(o1m)
let vdiff = v(inp_src) - v(inm_src)
echo "vin residue segment" > residue.txt
let n = 0
while n < 33
  let ts = 50n*n + 50n
  let tres = ts + 24n
  let tdec = ts + 12n
  meas tran vinn find vdiff at=$&ts
  meas tran res find vres at=$&tres
  meas tran dh find v(d1h) at=$&tdec
  meas tran dl find v(d1l) at=$&tdec
  let seg = (dh gt 0.6) - (dl gt 0.6)
  echo "$&vinn $&res $&seg" >> residue.txt
  let n = n + 1
end
.endc
.end
