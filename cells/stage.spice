* Pipeline stage, 2 to 6
.subckt stage inp inm outp outm vrefp vrefn vcm phs phse pha phq en enb force fcode dh dl vbh vbl vch vcl vdd vss
xmdac inp inm outp outm vrefp vrefn vcm dh dl phs phse pha en enb vbh vbl vch vcl vdd vss mdac
xsub inp inm vrefp vrefn phq pha force fcode dh dl vdd vss subadc
.ends
