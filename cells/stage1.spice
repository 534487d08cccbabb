* Stage 1
.subckt stage1 vinp vinm outp outm vrefp vrefn vcm phs phsb phse pha phq en enb force fcode dh dl vbh vbl vch vcl vdd vss

* bootstrapped input switches onto the Cs plates
xbsp vinp inp phs phsb en vdd vss bootstrap_switch
xbsm vinm inm phs phsb en vdd vss bootstrap_switch

xmdac inp inm outp outm vrefp vrefn vcm dh dl phs phse pha en enb vbh vbl vch vcl vdd vss mdac1

* the sub-ADC sees the input itself, strobed as the sampling switch opens
xsub vinp vinm vrefp vrefn phq pha force fcode dh dl vdd vss subadc
.ends
