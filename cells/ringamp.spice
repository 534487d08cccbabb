* Main-path ring amplifier
.subckt ringamp inp inm outp outm en enb vbh vbl vdd vss
+ w1n=1.35u w1p=3u l1=0.13u w2n=1u w2p=3u l2=0.13u wrn=0.3u wrp=1.8u lr=0.4u w3n=0.3u w3p=0.9u l3=0.3u k1=1.5

xa inp outp vbh vbl en enb vdd vss ringamp_chain w1n={w1n} w1p={w1p} l1={l1} w2n={w2n} w2p={w2p} l2={l2}
+ wrn={wrn} wrp={wrp} lr={lr} w3n={w3n} w3p={w3p} l3={l3} k1={k1}
xb inm outm vbh vbl en enb vdd vss ringamp_chain w1n={w1n} w1p={w1p} l1={l1} w2n={w2n} w2p={w2p} l2={l2}
+ wrn={wrn} wrp={wrp} lr={lr} w3n={w3n} w3p={w3p} l3={l3} k1={k1}
.ends

.subckt ringamp_chain in out vbh vbl en enb vdd vss
+ w1n=1.35u w1p=3u l1=0.13u w2n=1u w2p=3u l2=0.13u wrn=0.3u wrp=1.8u lr=0.4u w3n=0.3u w3p=0.9u l3=0.3u k1=1.5

* first inverter, gated
* The diode-connected load holds its gain near k1 and sets v1 at the second stage's trip point.
* With k1 at 2 or more the chain rang at 200 MHz for the whole amplify phase at slow_cold.
* The NMOS is 0.45 times the PMOS, which puts the trip point within 3 mV of vdd/2 at every corner.
xe1p s1p enb vdd vdd sg13_lv_pmos w={2*w1p} l=0.13u
xm1p v1 in s1p vdd sg13_lv_pmos w={w1p} l={l1}
xm1n v1 in s1n vss sg13_lv_nmos w={w1n} l={l1}
xe1n s1n en vss vss sg13_lv_nmos w={2*w1n} l=0.13u
xd1p v1 v1 s1p vdd sg13_lv_pmos w={w1p/k1} l={l1}
xd1n v1 v1 s1n vss sg13_lv_nmos w={w1n/k1} l={l1}
xk1 v1 enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* second stage split by the CMOS resistor
* ringamp_bias sets its gates so the settled output pair carries a fixed fraction of this
* stage's current; the PMOS device is six times wider, which keeps vbl 0.1 V above vss at fast
* The resistor gates sit on vbh and vbl all the time, and a transmission gate at the gn end of
* each half opens it while parked. Gate drivers swung them rail to rail every phase and pulled
* vbl 40 mV off at slow_cold. An NMOS switch alone cut gn off near 0.55 V at slow_cold, which
* starved the output NMOS. ringamp_bias holds a quarter-size copy of each gate in its replica.
xm2p gp v1 vdd vdd sg13_lv_pmos w={w2p} l={l2}
xrn gp vbh xn vss sg13_lv_nmos w={wrn} l={lr}
xsn xn en gn vss sg13_lv_nmos w=0.6u l=0.13u
xsnp xn enb gn vdd sg13_lv_pmos w=0.6u l=0.13u
xrp gp vbl xp vdd sg13_lv_pmos w={wrp} l={lr}
xsp xp en gn vss sg13_lv_nmos w=0.6u l=0.13u
xspp xp enb gn vdd sg13_lv_pmos w=0.6u l=0.13u
xm2n gn v1 vss vss sg13_lv_nmos w={w2n} l={l2}

* output stage, weak so it slews about 0.1 V/ns, and its park devices
xm3p out gp vdd vdd sg13_lv_pmos w={w3p} l={l3}
xm3n out gn vss vss sg13_lv_nmos w={w3n} l={l3}
xk3p gp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xk3n gn enb vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends
