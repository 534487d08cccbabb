* Flip-around MDAC core
.subckt mdac_core bsp bsm sump summ outp outm vrefp vrefn vcm dh dl phs phse pha en enb vbh vbl vch vcl vdd vss
+ cs=100f cf=100f cinj=70f cse=30f chold=300f wsw=1u wout=0.3u wcm=0.5u ksum=7 ktrack=1

.include cells/ringamp.spice
.include cells/cmfb_ringamp.spice

* local phase complements
xisp phsb phs vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xisn phsb phs vss vss sg13_lv_nmos w=0.3u l=0.13u
xiep phseb phse vdd vdd sg13_lv_pmos w={1.2*wsw} l=0.13u
xien phseb phse vss vss sg13_lv_nmos w={0.6*wsw} l=0.13u
xiap phab pha vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xian phab pha vss vss sg13_lv_nmos w=0.3u l=0.13u

* capacitor arrays, bottom plates on bs and bf
xcsp sump bsp cap_cmim w={sqrt(cs/1.5f)*1u} l={sqrt(cs/1.5f)*1u}
xcfp sump bfp cap_cmim w={sqrt(cf/1.5f)*1u} l={sqrt(cf/1.5f)*1u}
xcsm summ bsm cap_cmim w={sqrt(cs/1.5f)*1u} l={sqrt(cs/1.5f)*1u}
xcfm summ bfm cap_cmim w={sqrt(cf/1.5f)*1u} l={sqrt(cf/1.5f)*1u}

* summing nodes to VCM, opened first by the early phase
* Complementary, since a lone NMOS at VCM is nearly off at slow_cold. ksum = 7 clears the
* previous sample's kick to well under 0.2 mV within the sampling phase. The tracking current of
* Cs and Cf flows through them as well, so their resistance delays the sampled input: stage 1,
* which samples the moving input, takes ksum = 14 (about 0.1 ns less delay than 7).
xxp sump phse vcm vss sg13_lv_nmos w={ksum*wsw} l=0.13u
xxq sump phseb vcm vdd sg13_lv_pmos w={ksum*wsw} l=0.13u
xxm summ phse vcm vss sg13_lv_nmos w={ksum*wsw} l=0.13u
xxn summ phseb vcm vdd sg13_lv_pmos w={ksum*wsw} l=0.13u

* Cf tracks with Cs in sampling
* Not bootstrapped, so near mid-supply its resistance leaves Cf behind Cs. A held residue does not
* care (ktrack = 1 in the cell), but in stage 1 the 1 um and 2 um gate delayed the sampled sine by
* about 0.15 ns and bent it by 2 mV, so stage 1 takes ktrack = 8 (8 um and 16 um).
xtsp bsp phs bfp vss sg13_lv_nmos w={ktrack*wsw} l=0.13u
xtsq bsp phsb bfp vdd sg13_lv_pmos w={2*ktrack*wsw} l=0.13u
xtsm bsm phs bfm vss sg13_lv_nmos w={ktrack*wsw} l=0.13u
xtsn bsm phsb bfm vdd sg13_lv_pmos w={2*ktrack*wsw} l=0.13u

* Cf flipped across the amplifier
xfap bfp pha outp vss sg13_lv_nmos w={wsw} l=0.13u
xfaq bfp phab outp vdd sg13_lv_pmos w={2*wsw} l=0.13u
xfam bfm pha outm vss sg13_lv_nmos w={wsw} l=0.13u
xfan bfm phab outm vdd sg13_lv_pmos w={2*wsw} l=0.13u

* outputs reset to VCM while sampling, complementary for slow_cold
xorp outp phs vcm vss sg13_lv_nmos w={2*wsw} l=0.13u
xorq outp phsb vcm vdd sg13_lv_pmos w={2*wsw} l=0.13u
xorm outm phs vcm vss sg13_lv_nmos w={2*wsw} l=0.13u
xorn outm phsb vcm vdd sg13_lv_pmos w={2*wsw} l=0.13u

* DAC gate logic, active only in amplify
xnhp1 ngh dh vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnhp2 ngh pha vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnhn1 ngh dh nh1 vss sg13_lv_nmos w=0.3u l=0.13u
xnhn2 nh1 pha vss vss sg13_lv_nmos w=0.3u l=0.13u
xahp agh ngh vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xahn agh ngh vss vss sg13_lv_nmos w=0.15u l=0.13u
xnlp1 ngl dl vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnlp2 ngl pha vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnln1 ngl dl nl1 vss sg13_lv_nmos w=0.3u l=0.13u
xnln2 nl1 pha vss vss sg13_lv_nmos w=0.3u l=0.13u
xalp agl ngl vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xaln agl ngl vss vss sg13_lv_nmos w=0.15u l=0.13u
xzp1 z1 dh vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xzp2 z2 dl z1 vdd sg13_lv_pmos w=0.6u l=0.13u
xzp3 zg phab z2 vdd sg13_lv_pmos w=0.6u l=0.13u
xzn1 zg dh vss vss sg13_lv_nmos w=0.15u l=0.13u
xzn2 zg dl vss vss sg13_lv_nmos w=0.15u l=0.13u
xzn3 zg phab vss vss sg13_lv_nmos w=0.15u l=0.13u
xzbp zgb zg vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xzbn zgb zg vss vss sg13_lv_nmos w=0.3u l=0.13u

* DAC switches, the m side takes the swapped reference
xdpp bsp ngh vrefp vdd sg13_lv_pmos w={2*wsw} l=0.13u
xdpn bsp agl vrefn vss sg13_lv_nmos w={wsw} l=0.13u
xdpz bsp zg vcm vss sg13_lv_nmos w={wsw} l=0.13u
xdpy bsp zgb vcm vdd sg13_lv_pmos w={2*wsw} l=0.13u
xdmp bsm ngl vrefp vdd sg13_lv_pmos w={2*wsw} l=0.13u
xdmn bsm agh vrefn vss sg13_lv_nmos w={wsw} l=0.13u
xdmz bsm zg vcm vss sg13_lv_nmos w={wsw} l=0.13u
xdmy bsm zgb vcm vdd sg13_lv_pmos w={2*wsw} l=0.13u

* amplifiers
* the CMFB refreshes on the early phase, which ends only about 0.15 ns after the next stage
* starts to sample, so part of that stage's kick on the outputs is still stored
xra sump summ outp outm pha phab vbh vbl vdd vss ringamp w3n={wout} w3p={3*wout}
xcm outp outm sump summ vcm phse pha en enb enb vch vcl vdd vss cmfb_ringamp cse={cse} cinj={cinj} chold={chold} w3n={wcm} w3p={3*wcm}
.ends
