* StrongARM comparator with reference pair

.subckt strongarm inp inm refp refm clk outp outm vdd vss kref=0.25

* tail
xtail tail clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* signal pair, sized with the reference pair for the offset budget
xinp dp inp tail vss sg13_lv_nmos w=4u l=0.25u ng=4
xinm dm inm tail vss sg13_lv_nmos w=4u l=0.25u ng=4

* reference pair, kref times the signal pair
* With its gates at the references it weighs about 1.4 kref near a 0.15 V threshold, and more at larger ones.
xrefm dp refm tail vss sg13_lv_nmos w={4u*kref} l=0.25u
xrefp dm refp tail vss sg13_lv_nmos w={4u*kref} l=0.25u

* cross-coupled latch
xlnp xp xm dp vss sg13_lv_nmos w=1u l=0.13u ng=1
xlnm xm xp dm vss sg13_lv_nmos w=1u l=0.13u ng=1
xlpp xp xm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlpm xm xp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* reset to vdd while clk is low
xrxp xp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xrxm xm clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xrdp dp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xrdm dm clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* output inverters, equal loads on both latch nodes
xonp outp xp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xopp outp xp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xonm outm xm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xopm outm xm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends strongarm
