* StrongARM comparator with reference pair

.subckt strongarm inp inm refp refm clk outp outm vdd vss kref=0.25

* tail
xtail tail clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* signal pair, one finger
* 1.5 um brings the offset sigma under 15 mV. It kicks more gate charge into a ringamp output,
* which settles in weak inversion, than 1 um did, and the cancellers below take most of it back.
xinp dp inp tail vss sg13_lv_nmos w=1.5u l=0.25u
xinm dm inm tail vss sg13_lv_nmos w=1.5u l=0.25u

* reference pair, kref times the signal pair in the same finger layout
xrefm dp refm tail vss sg13_lv_nmos w={1.5u*kref} l=0.25u
xrefp dm refp tail vss sg13_lv_nmos w={1.5u*kref} l=0.25u

* kick cancellers, one on each gate
* A MOS capacitor with its channel on clk gives its channel charge back to the gate as the strobe
* rises, while the input device beside it fills its own channel and its drain falls. Half the
* width of the input device matches the overlap charge of that drain. Behind a cell at slow the
* common-mode kick is about 60 mV with them, against about 90 mV from a 1 um pair without them.
xcinp clk inp clk vss sg13_lv_nmos w=0.75u l=0.25u
xcinm clk inm clk vss sg13_lv_nmos w=0.75u l=0.25u
xcrefm clk refm clk vss sg13_lv_nmos w={0.75u*kref} l=0.25u
xcrefp clk refp clk vss sg13_lv_nmos w={0.75u*kref} l=0.25u

* cross-coupled latch
* The NMOS pair is longer than minimum to cut its share of the offset, which the small signal
* pair amplifies less before the latch fires.
xlnp xp xm dp vss sg13_lv_nmos w=1u l=0.2u
xlnm xm xp dm vss sg13_lv_nmos w=1u l=0.2u
xlpp xp xm vdd vdd sg13_lv_pmos w=1u l=0.13u
xlpm xm xp vdd vdd sg13_lv_pmos w=1u l=0.13u

* reset to vdd while clk is low
xrxp xp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrxm xm clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrdp dp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrdm dm clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output inverters, equal loads on both latch nodes
xonp outp xp vss vss sg13_lv_nmos w=0.5u l=0.13u
xopp outp xp vdd vdd sg13_lv_pmos w=1u l=0.13u
xonm outm xm vss vss sg13_lv_nmos w=0.5u l=0.13u
xopm outm xm vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends strongarm
