* Ringamp resistor-gate regulation
.subckt ringamp_bias en vbh vbl vch vcl vdd vss

xinp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinn enb en vss vss sg13_lv_nmos w=0.15u l=0.13u

* main chains at a quarter of the stage-1 second stage
xmain en enb vbh vbl vdd vss ringamp_bias_leg wsp=0.75u wsn=0.25u ls=0.13u wrn=0.15u wrp=0.9u lr=0.8u
+ w3n=0.3u w3p=0.9u l3=0.3u n3=3 share=0.75

* common-mode ringamps at a tenth of the CMFB first stage in W/L
* The long trip-point copy and replica resistor keep this leg near 5 uA at typical. The PMOS
* stack carries 15 %, which holds vcl 0.1 V above vss at slow_cold with the long output devices.
xcm en enb vch vcl vdd vss ringamp_bias_cmleg wsp=0.75u wsn=0.25u ls=2u wrn=0.3u wrp=1.8u lr=2u
+ w3n=0.15u w3p=0.45u l3=1u n3=6 share=0.85
.ends

.subckt ringamp_bias_leg en enb vh vl vdd vss
+ wsp=0.75u wsn=0.25u ls=0.13u wrn=0.15u wrp=0.45u lr=0.8u wsw=0.15u w3n=0.3u w3p=0.9u l3=0.3u n3=6 share=0.75

* split-stage trip point, whose current is the reference
xtp vt vt vdd vdd sg13_lv_pmos w={wsp*0.6} l={ls}
xtn vt vt st vss sg13_lv_nmos w={wsn*0.6} l={ls}
xte st en vss vss sg13_lv_nmos w=0.3u l=0.13u
xtk vt en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* NMOS half of the resistor and its switch between output-pair diodes
* each half carries half the replica stage current, n3/2 device copies keep the output-pair density
xsen san enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xdpn an an san vdd sg13_lv_pmos w={w3p} l={l3} m={n3*share}
xrn an vh xn vss sg13_lv_nmos w={wrn} l={lr}
xwn xn en bn vss sg13_lv_nmos w={wsw} l=0.13u
xwnp xn enb bn vdd sg13_lv_pmos w={wsw} l=0.13u
xdnn bn bn vss vss sg13_lv_nmos w={w3n} l={l3} m={n3*share}

* vh rises while the NMOS half starves
xrfn vh vt vdd vdd sg13_lv_pmos w={wsp*0.6} l={ls}
xsnn vh bn vss vss sg13_lv_nmos w={w3n} l={l3} m={n3*0.6}
xkh vh en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xch vh vss cap_cmim w=5.7u l=5.7u

* PMOS half
xsep sap enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xdpp ap ap sap vdd sg13_lv_pmos w={w3p} l={l3} m={n3*(1-share)}
xrp ap vl xp vdd sg13_lv_pmos w={wrp} l={lr}
xwp xp en bp vss sg13_lv_nmos w={wsw} l=0.13u
xwpp xp enb bp vdd sg13_lv_pmos w={wsw} l=0.13u
xdnp bp bp vss vss sg13_lv_nmos w={w3n} l={l3} m={n3*(1-share)}

* vl falls while the PMOS half starves
xrfp vl vt vss vss sg13_lv_nmos w={wsn*0.6} l={ls}
xsnp vl ap sap vdd sg13_lv_pmos w={w3p} l={l3} m={n3*0.6}
xkl vl enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xcl vl vss cap_cmim w=5.7u l=5.7u
.ends

.subckt ringamp_bias_cmleg en enb vh vl vdd vss
+ wsp=0.75u wsn=0.25u ls=0.13u wrn=0.15u wrp=0.45u lr=0.8u w3n=0.3u w3p=0.9u l3=0.3u n3=6 share=0.75

* split-stage trip point, whose current is the reference
xtp vt vt vdd vdd sg13_lv_pmos w={wsp*0.6} l={ls}
xtn vt vt st vss sg13_lv_nmos w={wsn*0.6} l={ls}
xte st en vss vss sg13_lv_nmos w=0.3u l=0.13u
xtk vt en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* NMOS half of the two-part resistor between output-pair diodes
* each half carries half the replica stage current, n3/2 device copies keep the output-pair density
xsen san enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xdpn an an san vdd sg13_lv_pmos w={w3p} l={l3} m={n3*share}
xrn an vh nn vss sg13_lv_nmos w={wrn} l={lr}
xrn2 nn vh bn vss sg13_lv_nmos w={wrn} l={lr}
xdnn bn bn vss vss sg13_lv_nmos w={w3n} l={l3} m={n3*share}

* vh rises while the NMOS half starves
xrfn vh vt vdd vdd sg13_lv_pmos w={wsp*0.6} l={ls}
xsnn vh bn vss vss sg13_lv_nmos w={w3n} l={l3} m={n3*0.6}
xkh vh en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xch vh vss cap_cmim w=5.7u l=5.7u

* PMOS half
xsep sap enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xdpp ap ap sap vdd sg13_lv_pmos w={w3p} l={l3} m={n3*(1-share)}
xrp ap vl np vdd sg13_lv_pmos w={wrp} l={lr}
xrp2 np vl bp vdd sg13_lv_pmos w={wrp} l={lr}
xdnp bp bp vss vss sg13_lv_nmos w={w3n} l={l3} m={n3*(1-share)}

* vl falls while the PMOS half starves
xrfp vl vt vss vss sg13_lv_nmos w={wsn*0.6} l={ls}
xsnp vl ap sap vdd sg13_lv_pmos w={w3p} l={l3} m={n3*0.6}
xkl vl enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xcl vl vss cap_cmim w=5.7u l=5.7u
.ends
