* Varinga converter
.subckt varinga vinp vinm vrefp vrefn vcm clk en
+ d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l d6h d6l f2 f1 f0
+ force1 fcode1 force2 fcode2 dither0 dither1 vdd vss

xclk clk en p1s p1sb p1se p1seb p1q p1a p1ab p2s p2sb p2se p2seb p2q p2a p2ab vdd vss clockgen
xenb enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xena enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* resistor gates of every ringamp, regulated from replicas while en is high
xbias en vbh vbl vch vcl vdd vss ringamp_bias
cwire_bh vbh vss 100f
cwire_bl vbl vss 100f
cwire_ch vch vss 100f
cwire_cl vcl vss 100f

* odd stages on the p1 phases, even stages on p2
xs1 vinp vinm o1p o1m vrefp vrefn vcm p1s p1sb p1se p1a p1q en enb force1 fcode1 d1h d1l vbh vbl vch vcl vdd vss stage1
xs2 o1p o1m o2p o2m vrefp vrefn vcm p2s p2se p2a p2q en enb force2 fcode2 d2h d2l vbh vbl vch vcl vdd vss stage
xs3 o2p o2m o3p o3m vrefp vrefn vcm p1s p1se p1a p1q en enb vss vss d3h d3l vbh vbl vch vcl vdd vss stage
xs4 o3p o3m o4p o4m vrefp vrefn vcm p2s p2se p2a p2q en enb vss vss d4h d4l vbh vbl vch vcl vdd vss stage
xs5 o4p o4m o5p o5m vrefp vrefn vcm p1s p1se p1a p1q en enb vss vss d5h d5l vbh vbl vch vcl vdd vss stage
xs6 o5p o5m o6p o6m vrefp vrefn vcm p2s p2se p2a p2q en enb vss vss d6h d6l vbh vbl vch vcl vdd vss stage

* dummy of a next stage's sampling load, so stage 6 sees what stages 2 to 5 see
xdp o6p vcm cap_cmim w=8.16u l=8.16u
xdm o6m vcm cap_cmim w=8.16u l=8.16u

* flash strobed as the odd stages sample
xfl o6p o6m vrefp vrefn p1q dither0 dither1 f2 f1 f0 en vdd vss flash
.ends
