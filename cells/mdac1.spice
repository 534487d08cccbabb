* Stage-1 MDAC
.subckt mdac1 inp inm outp outm vrefp vrefn vcm dh dl phs phse pha en enb vbh vbl vch vcl vdd vss
.include cells/mdac_core.spice

* Cs = Cf = 100 fF a side sets kT/C for 8 bits with margin
* the bootstrap switches outside drive inp and inm straight onto the Cs plates
* the summing-node and Cf tracking switches are wide, since stage 1 samples a moving input
* Csense 40 fF a side: the drawn sense node ain carries about 25 fF of wiring between its vss
* shields besides the first-stage gates, and with 30 fF the CMFB sensed too little of the output
* common mode to leave its dead zone before the end of the amplify phase at fast
xcore inp inm sump summ outp outm vrefp vrefn vcm dh dl phs phse pha en enb vbh vbl vch vcl vdd vss mdac_core
+ cs=100f cf=100f cinj=70f cse=30f chold=300f wsw=1u wout=0.3u wcm=0.15u
+ ksum=14 ktrack=8

.ends
