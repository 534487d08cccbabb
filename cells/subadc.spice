* 1.5-bit sub-ADC with decision latch and force mux

.subckt subadc inp inm vrefp vrefn phq pha force fcode dh dl vdd vss

* comparators at +Vref/4 and -Vref/4
xabove inp inm vrefp vrefn phq high highb vdd vss strongarm kref=0.25
xbelow inp inm vrefn vrefp phq low lowb vdd vss strongarm kref=0.25

* latch enable, open while phq is high and pha is low
xqbn phqb phq vss vss sg13_lv_nmos w=0.3u l=0.13u
xqbp phqb phq vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xenna open phqb vss vss sg13_lv_nmos w=0.3u l=0.13u
xennb open pha vss vss sg13_lv_nmos w=0.3u l=0.13u
xenpa enmid phqb vdd vdd sg13_lv_pmos w=1u l=0.13u
xenpb open pha enmid vdd sg13_lv_pmos w=1u l=0.13u
xobn openb open vss vss sg13_lv_nmos w=0.3u l=0.13u
xobp openb open vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* decision latch of the upper comparator, minimum size
xhtn high open holdh vss sg13_lv_nmos w=0.3u l=0.13u
xhtp high openb holdh vdd sg13_lv_pmos w=0.3u l=0.13u
xhin holdhb holdh vss vss sg13_lv_nmos w=0.3u l=0.13u
xhip holdhb holdh vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xhfp1 hfp holdhb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhfp2 holdh open hfp vdd sg13_lv_pmos w=0.3u l=0.13u
xhfn2 holdh openb hfn vss sg13_lv_nmos w=0.3u l=0.13u
xhfn1 hfn holdhb vss vss sg13_lv_nmos w=0.3u l=0.13u

* decision latch of the lower comparator
xltn low open holdl vss sg13_lv_nmos w=0.3u l=0.13u
xltp low openb holdl vdd sg13_lv_pmos w=0.3u l=0.13u
xlin holdlb holdl vss vss sg13_lv_nmos w=0.3u l=0.13u
xlip holdlb holdl vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xlfp1 lfp holdlb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlfp2 holdl open lfp vdd sg13_lv_pmos w=0.3u l=0.13u
xlfn2 holdl openb lfn vss sg13_lv_nmos w=0.3u l=0.13u
xlfn1 lfn holdlb vss vss sg13_lv_nmos w=0.3u l=0.13u

* dh = fcode under force, else the upper decision (oai21 after nand2)
xfcn1 fnand force fmid vss sg13_lv_nmos w=0.3u l=0.13u
xfcn2 fmid fcode vss vss sg13_lv_nmos w=0.3u l=0.13u
xfcp1 fnand force vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xfcp2 fnand fcode vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* output gates sized for about 50 fF of DAC switches and bridge
xdhn1 dh fnand dhn vss sg13_lv_nmos w=1.5u l=0.13u
xdhn2 dhn holdhb vss vss sg13_lv_nmos w=1.5u l=0.13u
xdhn3 dhn force vss vss sg13_lv_nmos w=1.5u l=0.13u
xdhp1 dhp holdhb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xdhp2 dh force dhp vdd sg13_lv_pmos w=4u l=0.13u ng=2
xdhp3 dh fnand vdd vdd sg13_lv_pmos w=2u l=0.13u

* dl = lower decision below its threshold and no force (nor2)
xdln1 dl holdl vss vss sg13_lv_nmos w=1u l=0.13u
xdln2 dl force vss vss sg13_lv_nmos w=1u l=0.13u
xdlp1 dlp force vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xdlp2 dl holdl dlp vdd sg13_lv_pmos w=4u l=0.13u ng=2

.ends subadc
