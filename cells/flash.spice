* 2-bit flash with dither

.subckt flash inp inm vrefp vrefn phq dither0 dither1 f2 f1 f0 en vdd vss

* refp ladder, 37.5 mV a segment
* Each ladder has three spare segments. The dither code slides the 16-segment window that sits
* across the references, so the taps move by 37.5 mV a step and no switch sits between a tap
* and a comparator gate. Segments of about 1.9 kohm settle the loaded taps well inside 20 ns.
* Both ladders are tied to the references alone and never draw from vdd. While en is low every
* window switch is open and each ladder rests at vrefn through its clamp, so no current flows.
xhigh1 high1 high0 vss rppd w=0.5u l=3.45u
xhigh2 high2 high1 vss rppd w=0.5u l=3.45u
xhigh3 high3 high2 vss rppd w=0.5u l=3.45u
xhigh4 high4 high3 vss rppd w=0.5u l=3.45u
xhigh5 high5 high4 vss rppd w=0.5u l=3.45u
xhigh6 high6 high5 vss rppd w=0.5u l=3.45u
xhigh7 high7 high6 vss rppd w=0.5u l=3.45u
xhigh8 high8 high7 vss rppd w=0.5u l=3.45u
xhigh9 high9 high8 vss rppd w=0.5u l=3.45u
xhigh10 high10 high9 vss rppd w=0.5u l=3.45u
xhigh11 high11 high10 vss rppd w=0.5u l=3.45u
xhigh12 high12 high11 vss rppd w=0.5u l=3.45u
xhigh13 high13 high12 vss rppd w=0.5u l=3.45u
xhigh14 high14 high13 vss rppd w=0.5u l=3.45u
xhigh15 high15 high14 vss rppd w=0.5u l=3.45u
xhigh16 high16 high15 vss rppd w=0.5u l=3.45u
xhigh17 high17 high16 vss rppd w=0.5u l=3.45u
xhigh18 high18 high17 vss rppd w=0.5u l=3.45u
xhigh19 high19 high18 vss rppd w=0.5u l=3.45u

* refm ladder, the window slides the other way
xlow1 low1 low0 vss rppd w=0.5u l=3.45u
xlow2 low2 low1 vss rppd w=0.5u l=3.45u
xlow3 low3 low2 vss rppd w=0.5u l=3.45u
xlow4 low4 low3 vss rppd w=0.5u l=3.45u
xlow5 low5 low4 vss rppd w=0.5u l=3.45u
xlow6 low6 low5 vss rppd w=0.5u l=3.45u
xlow7 low7 low6 vss rppd w=0.5u l=3.45u
xlow8 low8 low7 vss rppd w=0.5u l=3.45u
xlow9 low9 low8 vss rppd w=0.5u l=3.45u
xlow10 low10 low9 vss rppd w=0.5u l=3.45u
xlow11 low11 low10 vss rppd w=0.5u l=3.45u
xlow12 low12 low11 vss rppd w=0.5u l=3.45u
xlow13 low13 low12 vss rppd w=0.5u l=3.45u
xlow14 low14 low13 vss rppd w=0.5u l=3.45u
xlow15 low15 low14 vss rppd w=0.5u l=3.45u
xlow16 low16 low15 vss rppd w=0.5u l=3.45u
xlow17 low17 low16 vss rppd w=0.5u l=3.45u
xlow18 low18 low17 vss rppd w=0.5u l=3.45u
xlow19 low19 low18 vss rppd w=0.5u l=3.45u

* dither decode, select n is high for code n and en high
* Minimum gates, since they drive only switch gates. The NOR pull-ups are stacked three high,
* so wider.
xenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xenp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd0n dither0b dither0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd0p dither0b dither0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd1n dither1b dither1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd1p dither1b dither1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xs0na select0 dither0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs0nb select0 dither1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs0nc select0 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xs0pa select0top dither0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xs0pb select0mid dither1 select0top vdd sg13_lv_pmos w=1.5u l=0.13u
xs0pc select0 enb select0mid vdd sg13_lv_pmos w=1.5u l=0.13u
xs0in select0b select0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xs0ip select0b select0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xs1na select1 dither0b vss vss sg13_lv_nmos w=0.3u l=0.13u
xs1nb select1 dither1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs1nc select1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xs1pa select1top dither0b vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xs1pb select1mid dither1 select1top vdd sg13_lv_pmos w=1.5u l=0.13u
xs1pc select1 enb select1mid vdd sg13_lv_pmos w=1.5u l=0.13u
xs1in select1b select1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xs1ip select1b select1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xs2na select2 dither0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs2nb select2 dither1b vss vss sg13_lv_nmos w=0.3u l=0.13u
xs2nc select2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xs2pa select2top dither0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xs2pb select2mid dither1b select2top vdd sg13_lv_pmos w=1.5u l=0.13u
xs2pc select2 enb select2mid vdd sg13_lv_pmos w=1.5u l=0.13u
xs2in select2b select2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xs2ip select2b select2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xs3na select3 dither0b vss vss sg13_lv_nmos w=0.3u l=0.13u
xs3nb select3 dither1b vss vss sg13_lv_nmos w=0.3u l=0.13u
xs3nc select3 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xs3pa select3top dither0b vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xs3pb select3mid dither1b select3top vdd sg13_lv_pmos w=1.5u l=0.13u
xs3pc select3 enb select3mid vdd sg13_lv_pmos w=1.5u l=0.13u
xs3in select3b select3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xs3ip select3b select3 vdd vdd sg13_lv_pmos w=1u l=0.13u

* ladder clamps, on while en is low
xclamphigh high0 enb vrefn vss sg13_lv_nmos w=0.3u l=0.13u
xclamplow low0 enb vrefn vss sg13_lv_nmos w=0.3u l=0.13u

* window switches, wide because their drop scales every threshold
* Their drop is largest at ss, 1.08 V and 0 C with bcs segments, where the two switches of a window
* take about 1 % of its voltage and the lowest threshold at dither code 3 sits 5.3 mV off.
xhighn0 high0 select0 vrefn vss sg13_lv_nmos w=16u l=0.13u ng=8
xhighp0 high16 select0b vrefp vdd sg13_lv_pmos w=32u l=0.13u ng=16
xhighn1 high1 select1 vrefn vss sg13_lv_nmos w=16u l=0.13u ng=8
xhighp1 high17 select1b vrefp vdd sg13_lv_pmos w=32u l=0.13u ng=16
xhighn2 high2 select2 vrefn vss sg13_lv_nmos w=16u l=0.13u ng=8
xhighp2 high18 select2b vrefp vdd sg13_lv_pmos w=32u l=0.13u ng=16
xhighn3 high3 select3 vrefn vss sg13_lv_nmos w=16u l=0.13u ng=8
xhighp3 high19 select3b vrefp vdd sg13_lv_pmos w=32u l=0.13u ng=16
xlown0 low3 select0 vrefn vss sg13_lv_nmos w=16u l=0.13u ng=8
xlowp0 low19 select0b vrefp vdd sg13_lv_pmos w=32u l=0.13u ng=16
xlown1 low2 select1 vrefn vss sg13_lv_nmos w=16u l=0.13u ng=8
xlowp1 low18 select1b vrefp vdd sg13_lv_pmos w=32u l=0.13u ng=16
xlown2 low1 select2 vrefn vss sg13_lv_nmos w=16u l=0.13u ng=8
xlowp2 low17 select2b vrefp vdd sg13_lv_pmos w=32u l=0.13u ng=16
xlown3 low0 select3 vrefn vss sg13_lv_nmos w=16u l=0.13u ng=8
xlowp3 low16 select3b vrefp vdd sg13_lv_pmos w=32u l=0.13u ng=16

* reference gate decoupling
* Kickback at the strobe pulls the reference gates down while the inputs stay put, which shrinks
* every threshold. 200 fF keeps that loss small and still lets the ladders settle a dither step
* within the 20 ns that the logic allows.
xchigh12 high12 vss cap_cmim w=11.5u l=11.5u
xclow7 low7 vss cap_cmim w=11.5u l=11.5u
xchigh8 high8 vss cap_cmim w=11.5u l=11.5u
xclow11 low11 vss cap_cmim w=11.5u l=11.5u
xchigh4 high4 vss cap_cmim w=11.5u l=11.5u
xclow15 low15 vss cap_cmim w=11.5u l=11.5u

* comparators, threshold refp - refm
* kref is the plain width ratio, since the reference pair matches the signal pair and sees a
* difference of the same size as the threshold.
xupper inp inm high12 low7 phq uhigh ulow vdd vss strongarm kref=1
xmiddle inp inm high8 low11 phq mhigh mlow vdd vss strongarm kref=1
xlower inp inm high4 low15 phq lhigh llow vdd vss strongarm kref=1

* set-reset hold, the set devices overpower the keepers
xusn f2b uhigh vss vss sg13_lv_nmos w=1u l=0.13u
xurn f2 ulow vss vss sg13_lv_nmos w=1u l=0.13u
xukn f2 f2b vss vss sg13_lv_nmos w=0.3u l=0.13u
xukp f2 f2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xuin f2b f2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xuip f2b f2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmsn f1b mhigh vss vss sg13_lv_nmos w=1u l=0.13u
xmrn f1 mlow vss vss sg13_lv_nmos w=1u l=0.13u
xmkn f1 f1b vss vss sg13_lv_nmos w=0.3u l=0.13u
xmkp f1 f1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmin f1b f1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmip f1b f1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlsn f0b lhigh vss vss sg13_lv_nmos w=1u l=0.13u
xlrn f0 llow vss vss sg13_lv_nmos w=1u l=0.13u
xlkn f0 f0b vss vss sg13_lv_nmos w=0.3u l=0.13u
xlkp f0 f0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlin f0b f0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xlip f0b f0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u

.ends flash
