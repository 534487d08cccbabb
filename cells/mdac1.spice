* Stage-1 MDAC
.subckt mdac1 inp inm outp outm vrefp vrefn vcm dh dl phs phse pha en enb vbh vbl vch vcl vdd vss
.include cells/mdac_core.spice

* Cs = Cf = 100 fF a side sets kT/C for 8 bits with margin
* the bootstrap switches outside drive inp and inm straight onto the Cs plates
* the summing-node and Cf tracking switches are wide, since stage 1 samples a moving input
* Csense 30 fF a side onto ain, whose drawing adds about 25 fF of wiring between vss shields.
* 40 fF would meet the CMFB row at fast, but it raises the residue's linearity error with typical
* devices at 1.08 V and 0 C by a third.
xcore inp inm sump summ outp outm vrefp vrefn vcm dh dl phs phse pha en enb vbh vbl vch vcl vdd vss mdac_core
+ cs=100f cf=100f cinj=70f cse=30f chold=300f wsw=1u wout=0.3u wcm=0.15u
+ ksum=14 ktrack=8

.ends
