* Bench supplies, references and bias

* supply and references through board impedances
vdd vdd 0 {vdd}
vsrc_cm cm_src 0 {vdd/2}
rsrc_cm cm_src vcm 10
cdec_cm vcm 0 20p
vsrc_rp rp_src 0 {vdd/2+0.3}
rsrc_rp rp_src vrefp 10
cdec_rp vrefp 0 20p
vsrc_rn rn_src 0 {vdd/2-0.3}
rsrc_rn rn_src vrefn 10
cdec_rn vrefn 0 20p

* 20 MHz clock, falling edges at 50, 100, 150 ns
vsrc_clk clk_src 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rsrc_clk clk_src clk 50
