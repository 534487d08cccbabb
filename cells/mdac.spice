* Repeated MDAC, stages 2 to 6
.subckt mdac inp inm outp outm vrefp vrefn vcm dh dl phs phse pha en enb vbh vbl vch vcl vdd vss
.include cells/mdac_core.spice

* input switches from the previous stage's output
xib phsb phs vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xia phsb phs vss vss sg13_lv_nmos w=0.15u l=0.13u
xinp inp phs bsp vss sg13_lv_nmos w=0.5u l=0.13u
xinq inp phsb bsp vdd sg13_lv_pmos w=1u l=0.13u
xinm inm phs bsm vss sg13_lv_nmos w=0.5u l=0.13u
xinn inm phsb bsm vdd sg13_lv_pmos w=1u l=0.13u

* half the stage-1 capacitors, since the input-referred noise is divided by 2
xcore bsp bsm sump summ outp outm vrefp vrefn vcm dh dl phs phse pha en enb vbh vbl vch vcl vdd vss mdac_core
+ cs=50f cf=50f cinj=35f cse=15f chold=300f wsw=0.5u wout=0.15u wcm=0.15u

* summing-node wiring, estimated
cwsp sump vss 3f
cwsm summ vss 3f
.ends
