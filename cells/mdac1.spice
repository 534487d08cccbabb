* Stage-1 MDAC
.subckt mdac1 inp inm outp outm vrefp vrefn vcm dh dl phs phse pha en enb vbh vbl vch vcl vdd vss
.include cells/mdac_core.spice

* Cs = Cf = 100 fF a side sets kT/C for 8 bits with margin
* the bootstrap switches outside drive inp and inm straight onto the Cs plates
* the summing-node and Cf tracking switches are wide, since stage 1 samples a moving input
xcore inp inm sump summ outp outm vrefp vrefn vcm dh dl phs phse pha en enb vbh vbl vch vcl vdd vss mdac_core
+ cs=100f cf=100f cinj=70f cse=30f chold=300f wsw=1u wout=0.3u wcm=0.15u
+ ksum=14 ktrack=8

.ends
