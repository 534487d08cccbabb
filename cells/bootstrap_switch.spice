* Bootstrapped input switch

.subckt bootstrap_switch in out phs phsb en vdd vss

* sampling switch, 400 ohm at ss, 1.08 V, 70 C with its source at 0.9 V, and margin
xsample in gate out vss sg13_lv_nmos w=4u l=0.13u ng=2

* With en low the boost loop rests in its precharge state and this plain switch
* conducts instead. The bottom-plate switch shares the boosted gate, so a main gate
* held at vdd would short the input to the grounded bottom plate.
xsleep in enb out vss sg13_lv_nmos w=1u l=0.13u ng=1

* boost capacitor, about ten times the gate-node load
xboost top bot cap_cmim w=11.5u l=11.5u

* top plate precharge, gated by the boosted node so it turns off by itself
xtop vdd gate top top sg13_lv_pmos w=1u l=0.13u ng=1

* bottom plate to vss in precharge and power-down
xbottom bot phsb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xbottomsleep bot enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* bottom plate to the input while tracking
xinput bot gate in vss sg13_lv_nmos w=2u l=0.13u ng=1

* Top plate to the switch gate. Kept small so that the held output follows the
* input before the gate is fully boosted, which bounds the gate-drain voltage.
xlift gate ctl top top sg13_lv_pmos w=1u l=0.13u ng=1

* lift control, held at the bottom plate while tracking so its gate-source stays at vdd
xctl ctl gate bot vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xctlenable ctl en ctlmid vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xctlstart ctlmid phs bot vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xctloff ctl phs vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xctlsleep ctl en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* The gate follows phs up to a threshold below vdd and all the way down. The early
* lift turns the bottom-plate switch on before the boost capacitor shares its charge,
* so the floating plates are never pulled below vss, and the fall of phs is the
* sampling edge.
xkick phs en gate vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* gate held at vss in power-down, the cascode at vdd keeps the boosted gate off the lower device
xcascode gate vdd mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdischarge mid enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* enable inverter
xenp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends bootstrap_switch
