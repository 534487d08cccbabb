* StrongARM comparator with reference pair

.subckt strongarm inp inm refp refm clk outp outm vdd vss kref=0.25

* tail
xtail tail clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* signal pair, one small finger
* Its gate charge is what the strobe kicks into a ringamp output that settles in weak inversion,
* so the pair is kept small, although its area sets most of the offset.
xinp dp inp tail vss sg13_lv_nmos w=1u l=0.25u
xinm dm inm tail vss sg13_lv_nmos w=1u l=0.25u

* reference pair, kref times the signal pair in the same finger layout
xrefm dp refm tail vss sg13_lv_nmos w={1u*kref} l=0.25u
xrefp dm refp tail vss sg13_lv_nmos w={1u*kref} l=0.25u

* kick cancellers, one on each gate
* An NMOS capacitor with its channel on clk returns its channel charge to the gate as the
* strobe rises, while the input device beside it fills its channel and pulls the gate down.
* Behind a cell that pull moved the common mode by 105 mV and the quarter threshold to about
* +236 mV at typical; at three quarters of the input width the threshold sits near +165 mV.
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
