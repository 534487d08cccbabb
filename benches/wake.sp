Whole converter waking from power-down
.include benches/fixture.inc
.include benches/converter.inc

* Gear integration, since trapezoidal runs at reltol 1e-3 stopped with "timestep too small"
* (wake at slow, +0.53 V, and trim at fast).
.options method=gear

.param vin_diff=0.53

* every block starts from rest; en rises at 10 ns and the sample at 100 ns is judged
vsrc_en en_src 0 pwl(0 0 10n 0 10.1n {vdd})
rsrc_en en_src en 50
vsrc_tm tm_src 0 0
rsrc_tm tm_src test_mode 50
vsrc_p inp_src 0 {vdd/2 + vin_diff/2}
vsrc_m inm_src 0 {vdd/2 - vin_diff/2}
rsrc_p inp_src vinp 50
rsrc_m inm_src vinm 50

.control
set wr_singlescale
set wr_vecnames
save v(xadc.p1se) v(vdd)
tran 0.5n 590n

* the first judged sample, then six later ones
echo "time" > edges.txt
let n = 2
while n < 9
  meas tran edge when v(xadc.p1se)=0.6 fall=$&n
  echo "$&edge" >> edges.txt
  let n = n + 1
end
rusage all
.endc
.end
