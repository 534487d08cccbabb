* Common-mode ring amplifier
.subckt cmfb_ringamp outp outm sump summ vcm phs pha en enb preset vch vcl vdd vss
+ cse=30f cinj=70f chold=300f w1n=0.5u w1p=1.5u l1=0.4u lr=0.2u w3n=0.15u w3p=0.45u l3=1u wsw=0.5u

* local phase complements
xpsb phsb phs vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnsb phsb phs vss vss sg13_lv_nmos w=0.15u l=0.13u
xpab phab pha vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnab phab pha vss vss sg13_lv_nmos w=0.15u l=0.13u

* sense caps straight onto the first-stage gate
* their outer plates sit at VCM while refreshing and on the outputs while amplifying, so the
* output common mode reaches ain divided only by ain's own gates, switches and wiring, and
* switch charge stays small
xcsp platep ain cap_cmim w={sqrt(cse/1.5f)*1u} l={sqrt(cse/1.5f)*1u}
xcsm platem ain cap_cmim w={sqrt(cse/1.5f)*1u} l={sqrt(cse/1.5f)*1u}
xopn platep pha outp vss sg13_lv_nmos w={wsw} l=0.13u
xopp platep phab outp vdd sg13_lv_pmos w={wsw} l=0.13u
xomn platem pha outm vss sg13_lv_nmos w={wsw} l=0.13u
xomp platem phab outm vdd sg13_lv_pmos w={wsw} l=0.13u
xvpn platep phs vcm vss sg13_lv_nmos w={wsw} l=0.13u
xvpp platep phsb vcm vdd sg13_lv_pmos w={wsw} l=0.13u
xvmn platem phs vcm vss sg13_lv_nmos w={wsw} l=0.13u
xvmp platem phsb vcm vdd sg13_lv_pmos w={wsw} l=0.13u

* injection caps, driven plate on ctl, reset to VCM while sampling
xcip ctl sump cap_cmim w={sqrt(cinj/1.5f)*1u} l={sqrt(cinj/1.5f)*1u}
xcim ctl summ cap_cmim w={sqrt(cinj/1.5f)*1u} l={sqrt(cinj/1.5f)*1u}
xrcn ctl phs vcm vss sg13_lv_nmos w={wsw} l=0.13u
xrcp ctl phsb vcm vdd sg13_lv_pmos w={wsw} l=0.13u

* held control level
* The output pair charges hold, which keeps its level through the sampling phase and is joined
* to the injection plates while amplifying, so each phase starts near the level that the last
* one needed. Driving ctl straight, the pair had to inject the whole correction every phase and
* the loop rang. The wide switch keeps ctl stiff while the main chains ring at their start,
* and preset parks hold at VCM while en is low.
xch hold vss cap_cmim w={sqrt(chold/1.5f)*1u} l={sqrt(chold/1.5f)*1u}
xhn ctl pha hold vss sg13_lv_nmos w=3u l=0.13u
xhp ctl phab hold vdd sg13_lv_pmos w=6u l=0.13u
xhr hold preset vcm vss sg13_lv_nmos w=0.15u l=0.13u

* auto-zero of the first stage at its own mid node, minimum size for its charge
* preset holds ain at VCM while en is low, so the caps wake from a known charge
xazn ain phs mid vss sg13_lv_nmos w=0.15u l=0.13u
xazp ain phsb mid vdd sg13_lv_pmos w=0.15u l=0.13u
xpr ain preset vcm vss sg13_lv_nmos w=0.15u l=0.13u

* resistor gate drivers, off while parked
xgnp gn_c enb vch vch sg13_lv_pmos w=0.3u l=0.13u
xgnn gn_c enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xgpp gp_c en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xgpn gp_c en vcl vss sg13_lv_nmos w=0.15u l=0.13u

* split first stage, on whenever en is high
* the drop across the two resistor halves opens the dead zone of the output pair
* l1 of 0.4 um raises its gain, which narrows the input-referred dead zone
xe1p s1p enb vdd vdd sg13_lv_pmos w={2*w1p} l=0.13u
xm1p gp ain s1p vdd sg13_lv_pmos w={w1p} l={l1}
xrpn gp gn_c mid vss sg13_lv_nmos w=0.3u l={lr}
xrpp gp gp_c mid vdd sg13_lv_pmos w=1.8u l={lr}
xrnn mid gn_c gn vss sg13_lv_nmos w=0.3u l={lr}
xrnp mid gp_c gn vdd sg13_lv_pmos w=1.8u l={lr}
xm1n gn ain s1n vss sg13_lv_nmos w={w1n} l={l1}
xe1n s1n en vss vss sg13_lv_nmos w={2*w1n} l=0.13u
xkp gp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xkn gn enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* output pair, gated to the amplify phase
* long and narrow, so hold moves slower than the main loop settles at every corner
xe3p s3p phab vdd vdd sg13_lv_pmos w={2*w3p} l=0.13u
xm3p hold gp s3p vdd sg13_lv_pmos w={w3p} l={l3}
xm3n hold gn s3n vss sg13_lv_nmos w={w3n} l={l3}
xe3n s3n pha vss vss sg13_lv_nmos w={2*w3n} l=0.13u
.ends
