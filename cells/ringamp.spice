* Main-path ring amplifier
.subckt ringamp inp inm outp outm en enb vbh vbl vdd vss
+ w1n=1u w1p=3u l1=0.13u w2n=1u w2p=3u l2=0.13u wrn=0.3u wrp=0.9u lr=0.4u w3n=0.3u w3p=0.9u l3=0.3u k1=4

* resistor gate drivers, shared by both chains
* off when parked, so the chains go high-impedance
xgnp gn_r enb vbh vbh sg13_lv_pmos w=0.3u l=0.13u
xgnn gn_r enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xgpp gp_r en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xgpn gp_r en vbl vss sg13_lv_nmos w=0.15u l=0.13u

xa inp outp gn_r gp_r en enb vdd vss ringamp_chain w1n={w1n} w1p={w1p} l1={l1} w2n={w2n} w2p={w2p} l2={l2}
+ wrn={wrn} wrp={wrp} lr={lr} w3n={w3n} w3p={w3p} l3={l3} k1={k1}
xb inm outm gn_r gp_r en enb vdd vss ringamp_chain w1n={w1n} w1p={w1p} l1={l1} w2n={w2n} w2p={w2p} l2={l2}
+ wrn={wrn} wrp={wrp} lr={lr} w3n={w3n} w3p={w3p} l3={l3} k1={k1}
.ends

.subckt ringamp_chain in out gn_r gp_r en enb vdd vss
+ w1n=1u w1p=3u l1=0.13u w2n=1u w2p=3u l2=0.13u wrn=0.3u wrp=0.9u lr=0.4u w3n=0.3u w3p=0.9u l3=0.3u k1=4

* first inverter, gated
* the diode-connected load holds its gain near k1, so the input-referred dead zone stays wider
* than the output moves in one loop delay, and sets v1 at the second stage's trip point
xe1p s1p enb vdd vdd sg13_lv_pmos w={2*w1p} l=0.13u
xm1p v1 in s1p vdd sg13_lv_pmos w={w1p} l={l1}
xm1n v1 in s1n vss sg13_lv_nmos w={w1n} l={l1}
xe1n s1n en vss vss sg13_lv_nmos w={2*w1n} l=0.13u
xd1p v1 v1 s1p vdd sg13_lv_pmos w={w1p/k1} l={l1}
xd1n v1 v1 s1n vss sg13_lv_nmos w={w1n/k1} l={l1}
xk1 v1 enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* second stage split by the CMOS resistor
* ringamp_bias sets its gates so the settled output pair carries a fixed fraction of this
* stage's current; the PMOS device is three times wider because its source sits near vdd
xm2p gp v1 vdd vdd sg13_lv_pmos w={w2p} l={l2}
xrn gp gn_r gn vss sg13_lv_nmos w={wrn} l={lr}
xrp gp gp_r gn vdd sg13_lv_pmos w={wrp} l={lr}
xm2n gn v1 vss vss sg13_lv_nmos w={w2n} l={l2}

* output stage, weak so it slews about 0.1 V/ns, and its park devices
xm3p out gp vdd vdd sg13_lv_pmos w={w3p} l={l3}
xm3n out gn vss vss sg13_lv_nmos w={w3n} l={l3}
xk3p gp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xk3n gn enb vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends
