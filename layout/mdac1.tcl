# Stage-1 MDAC layout

# schematic parameters of mdac1 (cells/mdac1.spice and the defaults of its subcircuits)
set cs 100.0
set cf 100.0
set cinj 70.0
set cse 30.0
set chold 300.0
set wsw 1.0
set wout 0.3
set wcm 0.15
set ringamp {w1n 1.35 w1p 3.0 l1 0.13 w2n 1.0 w2p 3.0 l2 0.13 wrn 0.3 wrp 1.8 lr 0.4 l3 0.3 k1 1.5}
dict set ringamp w3n $wout
dict set ringamp w3p [expr {3 * $wout}]
set ksum 14
set ktrack 8
set cmfb {w1n 0.5 w1p 1.5 l1 0.4 lr 0.2 l3 1 wsw 0.5}
dict set cmfb w3n $wcm
dict set cmfb w3p [expr {3 * $wcm}]
proc ra {key} {dict get $::ringamp $key}
proc cm {key} {dict get $::cmfb $key}

# MIM density of cap_cmim in fF/um2, as the schematic sizes it
set mim_density 1.5

# unit capacitors of each Cs and Cf
set units_per_cap 4

# device sizes: kind, total width, length (um), fingers of at most 1.75 um
proc size {name kind w l {fingers 1}} {
    set ::size($name) [list $kind $w $l $fingers]
}
size a_e1p p [expr {2 * [ra w1p]}] 0.13 4
size a_m1p p [ra w1p] [ra l1] 2
size a_m1n n [ra w1n] [ra l1]
size a_e1n n [expr {2 * [ra w1n]}] 0.13 2
size a_d1p p [expr {[ra w1p] / [ra k1]}] [ra l1] 2
size a_d1n n [expr {[ra w1n] / [ra k1]}] [ra l1]
size a_k1 n 0.15 0.13
size a_m2p p [ra w2p] [ra l2] 2
size a_sn n 0.6 0.13
size a_snp p 0.6 0.13
size a_sp n 0.6 0.13
size a_spp p 0.6 0.13
size a_rn n [ra wrn] [ra lr]
size a_rp p [ra wrp] [ra lr] 2
size a_m2n n [ra w2n] [ra l2]
size a_m3p p [ra w3p] [ra l3]
size a_m3n n [ra w3n] [ra l3]
size a_k3p p 0.3 0.13
size a_k3n n 0.15 0.13
foreach name [array names size a_*] {
    set size(b_[string range $name 2 end]) $size($name)
}
size c_psb p 0.3 0.13
size c_nsb n 0.15 0.13
size c_pab p 0.3 0.13
size c_nab n 0.15 0.13
foreach name {c_opn c_omn c_vpn c_vmn c_rcn} {size $name n [cm wsw] 0.13}
foreach name {c_opp c_omp c_vpp c_vmp c_rcp} {size $name p [cm wsw] 0.13}
size c_azn n 0.15 0.13
size c_azp p 0.15 0.13
size c_pr n 0.15 0.13
size c_hn n 3.0 0.13 2
size c_hp p 6.0 0.13 4
size c_hr n 0.15 0.13
size c_gnp p 0.3 0.13
size c_gnn n 0.15 0.13
size c_gpp p 0.3 0.13
size c_gpn n 0.15 0.13
size c_e1p p [expr {2 * [cm w1p]}] 0.13 2
size c_m1p p [cm w1p] [cm l1]
size c_rpn n 0.3 [cm lr]
size c_rpp p 1.8 [cm lr] 2
size c_rnn n 0.3 [cm lr]
size c_rnp p 1.8 [cm lr] 2
size c_m1n n [cm w1n] [cm l1]
size c_e1n n [expr {2 * [cm w1n]}] 0.13
size c_kp p 0.3 0.13
size c_kn n 0.15 0.13
size c_e3p p [expr {2 * [cm w3p]}] 0.13 2
size c_m3p p [cm w3p] [cm l3]
size c_m3n n [cm w3n] [cm l3]
size c_e3n n [expr {2 * [cm w3n]}] 0.13
size isp p 0.6 0.13
size isn n 0.3 0.13
size iep p [expr {1.2 * $wsw}] 0.13
size ien n [expr {0.6 * $wsw}] 0.13
size iap p 0.6 0.13
size ian n 0.3 0.13
size xxp n [expr {$ksum * $wsw}] 0.13 8
size xxq p [expr {$ksum * $wsw}] 0.13 8
size xxm n [expr {$ksum * $wsw}] 0.13 8
size xxn p [expr {$ksum * $wsw}] 0.13 8
size xtsp n [expr {$ktrack * $wsw}] 0.13 4
size xtsq p [expr {2 * $ktrack * $wsw}] 0.13 8
size xtsm n [expr {$ktrack * $wsw}] 0.13 4
size xtsn p [expr {2 * $ktrack * $wsw}] 0.13 8
size xfap n $wsw 0.13
size xfaq p [expr {2 * $wsw}] 0.13 2
size xfam n $wsw 0.13
size xfan p [expr {2 * $wsw}] 0.13 2
size xorp n [expr {2 * $wsw}] 0.13 2
size xorq p [expr {2 * $wsw}] 0.13 2
size xorm n [expr {2 * $wsw}] 0.13 2
size xorn p [expr {2 * $wsw}] 0.13 2
size xdpp p [expr {2 * $wsw}] 0.13 2
size xdpn n $wsw 0.13
size xdpz n $wsw 0.13
size xdpy p [expr {2 * $wsw}] 0.13 2
size xdmp p [expr {2 * $wsw}] 0.13 2
size xdmn n $wsw 0.13
size xdmz n $wsw 0.13
size xdmy p [expr {2 * $wsw}] 0.13 2
foreach name {nhp1 nhp2 nlp1 nlp2 ahp alp} {size $name p 0.3 0.13}
foreach name {nhn1 nhn2 nln1 nln2} {size $name n 0.3 0.13}
foreach name {ahn aln zn1 zn2 zn3} {size $name n 0.15 0.13}
foreach name {zp1 zp2 zp3 zbp} {size $name p 0.6 0.13}
size zbn n 0.3 0.13

# device nets: drain, gate, source, and the body where it is not a rail
proc nets {name drain gate source {body {}}} {
    set ::nets($name) [list $drain $gate $source $body]
}

# phase complements
nets isp phsb phs vdd
nets isn phsb phs vss
nets iap phab pha vdd
nets ian phab pha vss
nets iep phseb phse vdd
nets ien phseb phse vss

# switches of each side
nets xxp sump phse vcm
nets xxq sump phseb vcm
nets xxm summ phse vcm
nets xxn summ phseb vcm
nets xtsp inp phs bfp
nets xtsq inp phsb bfp
nets xtsm inm phs bfm
nets xtsn inm phsb bfm
nets xfap bfp pha outp
nets xfaq bfp phab outp
nets xfam bfm pha outm
nets xfan bfm phab outm
nets xorp outp phs vcm
nets xorq outp phsb vcm
nets xorm outm phs vcm
nets xorn outm phsb vcm
nets xdpp inp ngh vrefp
nets xdpn inp agl vrefn
nets xdpz inp zg vcm
nets xdpy inp zgb vcm
nets xdmp inm ngl vrefp
nets xdmn inm agh vrefn
nets xdmz inm zg vcm
nets xdmy inm zgb vcm

# DAC gates
nets nhp1 ngh dh vdd
nets nhp2 ngh pha vdd
nets nhn1 ngh dh nh1
nets nhn2 nh1 pha vss
nets ahp agh ngh vdd
nets ahn agh ngh vss
nets nlp1 ngl dl vdd
nets nlp2 ngl pha vdd
nets nln1 ngl dl nl1
nets nln2 nl1 pha vss
nets alp agl ngl vdd
nets aln agl ngl vss
nets zp1 z1 dh vdd
nets zp2 z2 dl z1
nets zp3 zg phab z2
nets zn1 zg dh vss
nets zn2 zg dl vss
nets zn3 zg phab vss
nets zbp zgb zg vdd
nets zbn zgb zg vss

# ringamp chains, a on sump and outp, b on summ and outm
foreach {chain in out} {a sump outp b summ outm} {
    nets ${chain}_e1p ${chain}_s1p phab vdd
    nets ${chain}_m1p ${chain}_v1 $in ${chain}_s1p
    nets ${chain}_m1n ${chain}_v1 $in ${chain}_s1n
    nets ${chain}_e1n ${chain}_s1n pha vss
    nets ${chain}_d1p ${chain}_v1 ${chain}_v1 ${chain}_s1p
    nets ${chain}_d1n ${chain}_v1 ${chain}_v1 ${chain}_s1n
    nets ${chain}_k1 ${chain}_v1 phab vss
    nets ${chain}_m2p ${chain}_gp ${chain}_v1 vdd
    nets ${chain}_rn ${chain}_gp vbh ${chain}_xn
    nets ${chain}_sn ${chain}_xn pha ${chain}_gn
    nets ${chain}_snp ${chain}_xn phab ${chain}_gn
    nets ${chain}_rp ${chain}_gp vbl ${chain}_xp
    nets ${chain}_sp ${chain}_xp pha ${chain}_gn
    nets ${chain}_spp ${chain}_xp phab ${chain}_gn
    nets ${chain}_m2n ${chain}_gn ${chain}_v1 vss
    nets ${chain}_m3p $out ${chain}_gp vdd
    nets ${chain}_m3n $out ${chain}_gn vss
    nets ${chain}_k3p ${chain}_gp pha vdd
    nets ${chain}_k3n ${chain}_gn phab vss
}

# CMFB ringamp, its phs port on phse
nets c_psb c_phsb phse vdd
nets c_nsb c_phsb phse vss
nets c_pab c_phab pha vdd
nets c_nab c_phab pha vss
nets c_opn platep pha outp
nets c_opp platep c_phab outp
nets c_omn platem pha outm
nets c_omp platem c_phab outm
nets c_vpn platep phse vcm
nets c_vpp platep c_phsb vcm
nets c_vmn platem phse vcm
nets c_vmp platem c_phsb vcm
nets c_rcn ctl phse vcm
nets c_rcp ctl c_phsb vcm
nets c_azn ain phse mid
nets c_azp ain c_phsb mid
nets c_pr ain enb vcm
nets c_hn ctl pha hold
nets c_hp ctl c_phab hold
nets c_hr hold enb vcm
nets c_gnp gnc enb vch vch
nets c_gnn gnc enb vss
nets c_gpp gpc en vdd
nets c_gpn gpc en vcl
nets c_e1p c_s1p enb vdd
nets c_m1p c_gp ain c_s1p
nets c_rpn c_gp gnc mid
nets c_rpp c_gp gpc mid
nets c_rnn mid gnc c_gn
nets c_rnp mid gpc c_gn
nets c_m1n c_gn ain c_s1n
nets c_e1n c_s1n en vss
nets c_kp c_gp en vdd
nets c_kn c_gn enb vss
nets c_e3p c_s3p c_phab vdd
nets c_m3p hold c_gp c_s3p
nets c_m3n hold c_gn c_s3n
nets c_e3n c_s3n pha vss

# capacitors: top plate, bottom plate, value
set mims {
    c_cip {ctl sump cinj}
    c_csp {platep ain cse}
    c_csm {platem ain cse}
    c_cim {ctl summ cinj}
    c_chd {hold vss chold}
}

# rows in pairs from the top, N and P of one pair lined up block by block; each row gives its
# kind, its blocks on the axis from left to right, and each side's blocks from the axis outward
set rows {
    {n {{c_vpn c_opn} {c_azn c_pr} {c_nsb} {c_rcn c_hn c_hr} {c_omn c_vmn}}
       {{xorp} {xfap} {xtsp} {xdpn xdpz} {xxp}} {{xorm} {xfam} {xtsm} {xdmn xdmz} {xxm}}}
    {p {{c_vpp c_opp} {c_azp} {c_psb} {c_rcp c_hp} {c_omp c_vmp}}
       {{xorq} {xfaq} {xtsq} {xdpp xdpy} {xxq}} {{xorn} {xfan} {xtsn} {xdmp xdmy} {xxn}}}
    {p {{c_e1p c_m1p} {c_rpp c_rnp} {c_kp} {c_m3p c_e3p} {c_pab} {c_gpp}}
       {{a_m3p a_k3p} {a_rp a_snp a_spp a_m2p} {a_d1p a_m1p a_e1p}} {{b_m3p b_k3p} {b_rp b_snp b_spp b_m2p} {b_d1p b_m1p b_e1p}}}
    {n {{c_e1n c_m1n} {c_rpn c_rnn} {c_kn} {c_m3n c_e3n} {c_nab} {c_gnn}}
       {{a_m3n a_k3n} {a_rn a_sn a_sp a_m2n} {a_k1 a_d1n a_m1n a_e1n}} {{b_m3n b_k3n} {b_rn b_sn b_sp b_m2n} {b_k1 b_d1n b_m1n b_e1n}}}
    {p {{zp1 zp2 zp3 zbp} {isp} {iep} {iap}} {{nhp1 nhp2} {ahp}} {{nlp1 nlp2} {alp} {c_gnp}}}
    {n {{zn1 zn2 zn3 zbn} {isn} {ien} {ian}} {{nhn1 nhn2} {ahn}} {{nln1 nln2} {aln} {c_gpn}}}
}

# ports and probed inner nets, labelled on metal
set ports {inp inm outp outm vrefp vrefn vcm dh dl phs phse pha en enb vbh vbl vch vcl vdd vss}
set probes {sump sump summ summ ain xcore_xcm_ain mid xcore_xcm_mid}

# nets that run between vss shields, on tracks and trunks of their own
set shielded {ain}

# wiring pitches (um)
set track_pitch 0.46
set trunk_pitch 0.46
set device_gap 0.3
set well_gap 3.4
set island_gap 3.6

# um to Magic's internal units of 5 nm
proc u {um} {
    expr {int(round($um / 0.005))}
}

# start the top cell
units internal
drc off
set top mdac1
cellname create $top
load $top

# generate a device cell once, with its bounding box and terminals
proc device_cell {kind w l fingers} {
    set key [list $kind $w $l $fingers]
    if {[info exists ::cells($key)]} {
        return $::cells($key)
    }
    set finger [format %.3f [expr {$w / $fingers}]]
    # gate contacts only below, far enough from the diffusion contacts that a via fits on each
    set cell [magic::gencell_makecell sg13g2::sg13_lv_${kind}mos w $finger l $l nf $fingers m 1 \
                  topc 0 botc 1 guard 0 viagate 0 gate_to_polycont 0.43]
    load $cell
    select top cell
    set bbox [box values]
    set terminals {}
    set contacts {}
    for {set port [port first]} {$port >= 0} {set port [port $port next]} {
        set text [port $port name]
        findlabel $text
        lassign [box values] x y
        if {[string index $text 0] eq "G"} {
            lappend terminals G $x $y
        } else {
            lappend contacts [list $x $y]
        }
    }
    load $::top

    # the generator leaves the last contact of an even finger count unlabelled, so count from the first
    set contacts [lsort -integer -index 0 $contacts]
    lassign [lindex $contacts 0] x0 y0
    set pitch [expr {[lindex $contacts 1 0] - $x0}]
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend terminals [expr {$k % 2 ? "S" : "D"}] [expr {$x0 + $k * $pitch}] $y0
    }
    set ::cells($key) [list $cell $bbox $terminals]
}

# generate a MIM cell of a given area in um2
proc mim_cell {area} {
    set w [expr {0.005 * round(sqrt($area) / 0.005)}]
    set l [expr {0.005 * ceil($area / $w / 0.005)}]
    set key [list mim $w $l]
    if {![info exists ::cells($key)]} {
        set ::cells($key) [list [magic::gencell_makecell sg13g2::cap_cmim w $w l $l] $w $l]
    }
    return $::cells($key)
}

# display lists: each group is drawn once its height in the stack of rows is known
proc emit {group args} {
    lappend ::shapes($group) $args
}

# a terminal joins its net's track in a channel by a Metal2 drop from (x, y)
proc terminal {group net x y direction {from m2}} {
    lappend ::drops($group) [list $net $x $y $direction $from]
}

# via stack from a plate or pad down to Metal2
proc stack {group x y from} {
    set pad [u 0.2]
    if {$from eq "m6"} {
        emit $group rect metal5 [expr {$x - [u 0.5]}] [expr {$y - [u 0.5]}] [expr {$x + [u 0.5]}] [expr {$y + [u 0.5]}]
        emit $group via 5 $x $y
        emit $group rect metal6 [expr {$x - [u 0.82]}] [expr {$y - [u 0.82]}] [expr {$x + [u 0.82]}] [expr {$y + [u 0.82]}]
    }
    if {$from in {m5 m6}} {
        emit $group via 4 $x $y
        emit $group rect metal4 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        emit $group via 3 $x $y
        emit $group rect metal3 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        emit $group via 2 $x $y
        lappend ::blocked($group) [expr {$x - $pad}] [expr {$x + $pad}]
    }
}

# capacitor array: rows 1 and 4 hold the p side, rows 2 and 3 the m side, and a ring of dummies
# tied to vss surrounds them; letters: s and f are Cs and Cf of the row's side, d a dummy
set array_rows {
    {vss  {d d d d d d}}
    {sump {d s f f s d}}
    {summ {d f s s f d}}
    {summ {d s f f s d}}
    {sump {d f s s f d}}
    {vss  {d d d d d d}}
}
set plates {sump {s inp f bfp} summ {s inm f bfm}}

# one unit, a quarter of Cs or Cf
if {abs($cs - $cf) > 1e-9 || [llength [lsearch -all [join [lmap spec $array_rows {lindex $spec 1}]] s]] != 2 * $units_per_cap} {
    error "the array holds $units_per_cap equal units of Cs and of Cf a side"
}
lassign [mim_cell [expr {$cs / $units_per_cap / $mim_density}]] unit unit_w unit_l
set half_x [u [expr {$unit_w / 2 + 0.6}]]
set half_y [u [expr {$unit_l / 2 + 0.6}]]
set pitch_x [expr {2 * $half_x + [u 0.6]}]
set pitch_y [expr {2 * $half_y + [u 0.6]}]

# the gaps next to the dummy columns hold the summing nodes' exits, a TopMetal1 space away from the dummies
set exit_gap [u 2.76]
set columns {}
foreach k {-3 -1 1 3} {
    lappend columns [expr {$k * $pitch_x / 2}]
}
set dummy_x [expr {3 * $pitch_x / 2 + 2 * $half_x + $exit_gap}]
set columns [list [expr {-$dummy_x}] {*}$columns $dummy_x]
set ring_left [expr {-$dummy_x - $half_x}]
set ring_right [expr {$dummy_x + $half_x}]
set ring_extension [u 1.4]
set exit_x [expr {3 * $pitch_x / 2 + $half_x + [u 1.1]}]

# dummy ring on Metal5 and TopMetal1, with TopVia1 in its outer rim shorting the dummies
set top_y [expr {5 * $pitch_y / 2}]
foreach x [list [lindex $columns 0] [lindex $columns end]] {
    set x1 [expr {$x < 0 ? $x - $half_x - $ring_extension : $x - [u 1.0]}]
    set x2 [expr {$x < 0 ? $x + [u 1.0] : $x + $half_x + $ring_extension}]
    emit array rect metal6 $x1 [expr {-$top_y - [u 1.0]}] $x2 [expr {$top_y + [u 1.0]}]
    set x1 [expr {$x < 0 ? $x1 : $x - $half_x}]
    set x2 [expr {$x < 0 ? $x + $half_x : $x2}]
    emit array rect metal5 $x1 [expr {-$top_y - $half_y}] $x2 [expr {$top_y + $half_y}]
}
foreach y [list $top_y [expr {-$top_y}]] {
    emit array rect metal6 $ring_left [expr {$y - [u 1.0]}] $ring_right [expr {$y + [u 1.0]}]
    emit array rect metal5 $ring_left [expr {$y - $half_y}] $ring_right [expr {$y + $half_y}]
}
set rim [expr {$ring_extension / 2}]
for {set row 0} {$row < 6} {incr row} {
    set y [expr {(5 - 2 * $row) * $pitch_y / 2}]
    emit array via 5 [expr {$ring_left - $rim}] $y
    emit array via 5 [expr {$ring_right + $rim}] $y
}
stack array [expr {$ring_left - $rim}] [expr {-$top_y}] m5
terminal array vss [expr {$ring_left - $rim}] [expr {-$top_y}] down m5

# units, row strips on TopMetal1 from the exit pad over the row's top plates, bottom plates dropped
set row 0
foreach spec $array_rows {
    lassign $spec top_net letters
    set y [expr {(5 - 2 * $row) * $pitch_y / 2}]
    foreach letter $letters x $columns {
        emit array use $unit $x $y 0
        if {$letter ne "d"} {
            set drop_x [expr {$x + int(($row - 2.5) * [u 0.5])}]
            stack array $drop_x $y m5
            terminal array [dict get $plates $top_net $letter] $drop_x $y down m5
        }
    }
    if {$top_net ne "vss"} {
        set pad_x [expr {$top_net eq "sump" ? -$exit_x : $exit_x}]
        set far_x [expr {$top_net eq "sump" ? [lindex $columns 4] + [u 1.84] : [lindex $columns 1] - [u 1.84]}]
        emit array rect metal6 [expr {min($pad_x - [u 0.82], $far_x)}] [expr {$y - [u 0.82]}] \
            [expr {max($pad_x + [u 0.82], $far_x)}] [expr {$y + [u 0.82]}]
        stack array $pad_x $y m6
        terminal array $top_net $pad_x $y down m6
    }
    incr row
}
set bounds(array) [list [expr {-$top_y - $half_y}] [expr {$top_y + $half_y}]]

# CMFB capacitors in one row under the array, each top plate taken down beside its plate
set caprow {}
foreach {name spec} $mims {
    lassign $spec top_net bottom_net value
    lassign [mim_cell [expr {[set $value] / $mim_density}]] cell w l
    lappend caprow $name $cell [u [expr {$w / 2 + 0.6}]] [u [expr {$l / 2 + 0.6}]] $top_net $bottom_net
}
set total 0
foreach {name cell hx hy top_net bottom_net} $caprow {
    incr total [expr {2 * $hx + [u 1.0]}]
}
set x [expr {-$total / 2}]
set low {}
set high {}
foreach {name cell hx hy top_net bottom_net} $caprow {
    set center [expr {$x + $hx + [u 0.5]}]
    emit caps use $cell $center 0 0

    # bottom plate
    set drop_x [expr {$center + [u 1.0]}]
    stack caps $drop_x 0 m5
    terminal caps $bottom_net $drop_x 0 down m5

    # top plate by a TopMetal1 tab to a pad below the plate
    set pad_y [expr {-$hy - [u 1.3]}]
    emit caps rect metal6 [expr {$center - [u 0.82]}] $pad_y [expr {$center + [u 0.82]}] 0
    stack caps $center $pad_y m6
    terminal caps $top_net $center $pad_y down m6

    # keep other trunks from under the plate of a shielded net
    if {$bottom_net in $shielded} {
        lappend blocked(caps) [expr {$center - $hx}] [expr {$center + $hx}]
    }
    incr x [expr {2 * $hx + [u 1.0]}]
    lappend low [expr {$pad_y - [u 0.82]}]
    lappend high $hy
}
set bounds(caps) [list [tcl::mathfunc::min {*}$low] [tcl::mathfunc::max {*}$high]]

# body net of a device
proc body {name} {
    set net [lindex $::nets($name) 3]
    if {$net ne ""} {
        return $net
    }
    expr {[lindex $::size($name) 0] eq "p" ? "vdd" : "vss"}
}

# space between neighbours, wider between wells of different nets
proc gap {kind first second} {
    if {$first eq "" || [body $first] eq [body $second]} {
        return [u $::device_gap]
    }
    u [expr {$kind eq "p" ? $::well_gap : $::island_gap}]
}

# width of a block, and the space that it needs after the block before it
proc block_width {kind block} {
    set width 0
    set previous ""
    foreach name $block {
        lassign [device_cell {*}$::size($name)] cell bbox
        lassign $bbox x1 y1 x2 y2
        if {$previous ne ""} {
            incr width [gap $kind $previous $name]
        }
        incr width [expr {$x2 - $x1}]
        set previous $name
    }
    return $width
}
proc block_gap {kind before block} {
    gap $kind [lindex $before end] [lindex $block 0]
}

# slots of a pair of rows, on the axis and on both sides: the width of each block and the space before it
proc slots {pair} {
    set result {}
    foreach parts {1 {2 3}} {
        set widths {}
        set gaps {}
        set count 0
        foreach spec $pair {
            foreach part $parts {
                set count [expr {max($count, [llength [lindex $spec $part]])}]
            }
        }
        for {set k 0} {$k < $count} {incr k} {
            set width 0
            set space [u $::device_gap]
            foreach spec $pair {
                set kind [lindex $spec 0]
                foreach part $parts {
                    set blocks [lindex $spec $part]
                    set block [lindex $blocks $k]
                    set width [expr {max($width, [block_width $kind $block])}]
                    if {$k > 0 && $block ne "" && [lindex $blocks $k-1] ne ""} {
                        set space [expr {max($space, [block_gap $kind [lindex $blocks $k-1] $block])}]
                    }
                }
            }
            lappend widths $width
            lappend gaps $space
        }
        lappend result $widths $gaps
    }
    return $result
}

# place a block's devices from one edge of its slot: name, origin x, flip
proc place_block {kind block edge direction} {
    set placed {}
    set cursor $edge
    set previous ""
    foreach name $block {
        lassign [device_cell {*}$::size($name)] cell bbox
        lassign $bbox x1 y1 x2 y2
        if {$previous ne ""} {
            set cursor [expr {$cursor + $direction * [gap $kind $previous $name]}]
        }
        if {$direction > 0} {
            lappend placed $name [expr {$cursor - $x1}] 0
        } else {
            lappend placed $name [expr {$cursor - $x2}] 0
        }
        set cursor [expr {$cursor + $direction * ($x2 - $x1)}]
        set previous $name
    }
    return $placed
}

# device rows: taps above the devices, sources and drains taken up, gates down
set index 0
foreach spec $rows {
    lassign $spec kind center lefts rights
    set group row$index
    set pair [lrange $rows [expr {$index - $index % 2}] [expr {$index - $index % 2 + 1}]]
    lassign [slots $pair] center_widths center_gaps side_widths side_gaps

    # place the blocks on the axis from left to right, then each side outward, the right side mirrored
    set total 0
    foreach width $center_widths space $center_gaps k [lsearch -all $center_widths *] {
        incr total [expr {$width + ($k > 0 ? $space : 0)}]
    }
    set row_devices {}
    set cursor [expr {-$total / 2}]
    foreach block $center width $center_widths space $center_gaps k [lsearch -all $center_widths *] {
        if {$k > 0} {
            incr cursor $space
        }
        lappend row_devices {*}[place_block $kind $block $cursor 1]
        incr cursor $width
    }
    set edge [expr {-$total / 2}]
    foreach side {-1 1} blocks [list $lefts $rights] {
        set cursor [expr {-$side * $edge}]
        foreach block $blocks width $side_widths space $side_gaps {
            set cursor [expr {$cursor + $side * $space}]
            foreach {name x flip} [place_block $kind $block $cursor $side] {
                if {$side > 0} {
                    lassign [device_cell {*}$::size($name)] cell bbox
                    lassign $bbox x1 y1 x2 y2
                    lappend row_devices $name [expr {$x + $x1 + $x2}] 1
                } else {
                    lappend row_devices $name $x 0
                }
            }
            set cursor [expr {$cursor + $side * $width}]
        }
    }

    # draw the devices bottom-aligned and collect their terminals
    set height 0
    foreach {name x flip} $row_devices {
        lassign [device_cell {*}$::size($name)] cell bbox terminals
        lassign $bbox x1 y1 x2 y2
        set y [expr {-$y1}]
        emit $group use $cell $x $y $flip
        lassign $nets($name) drain gate source
        foreach {letter tx ty} $terminals {
            set tx [expr {$flip ? $x - $tx : $x + $tx}]
            set ty [expr {$y + $ty}]
            if {$letter eq "G"} {
                emit $group rect metal1 [expr {$tx - [u 0.13]}] [expr {$ty - [u 0.3]}] [expr {$tx + [u 0.13]}] [expr {$ty + [u 0.1]}]
                emit $group via 1 $tx $ty
                terminal $group $gate $tx $ty down
            } else {
                emit $group rect metal1 [expr {$tx - [u 0.105]}] [expr {$ty - [u 0.105]}] [expr {$tx + [u 0.105]}] [expr {$ty + [u 0.34]}]
                terminal $group [expr {$letter eq "D" ? $drain : $source}] $tx $ty up
            }
        }
        set height [expr {max($height, $y2 - $y1)}]
        set left_edge($name) [expr {$flip ? $x - $x2 : $x + $x1}]
        set right_edge($name) [expr {$flip ? $x - $x1 : $x + $x2}]
    }

    # split the row into runs of one body net
    set order [lsort -integer -stride 2 -index 1 [concat {*}[lmap {name x flip} $row_devices {list $name $x}]]]
    set runs {}
    set previous ""
    foreach {name x} $order {
        if {$previous ne "" && [body $previous] eq [body $name]} {
            lset runs end 2 $right_edge($name)
        } else {
            lappend runs [list [body $name] $left_edge($name) $right_edge($name)]
        }
        set previous $name
    }

    # tie each run's well or substrate with a tap strip over the devices
    set tap_y [expr {$height + [u 0.35]}]
    set tap_top [expr {$tap_y + [u 0.16]}]
    set low 0
    set high [expr {$tap_top + [u 0.4]}]
    foreach run $runs {
        lassign $run net xa xb
        if {$kind eq "p"} {
            emit $group rect nwell [expr {$xa - [u 1.0]}] 0 [expr {$xb + [u 0.4]}] [expr {$tap_top + [u 0.4]}]
        } elseif {$net ne "vss"} {
            # isolated p-well on nBuLay, ringed by n-well tied to vdd; wells go first, since paint
            # on n-well turns a p tap into an n tap
            set x1 [expr {$xa - [u 2.0]}]
            set y1 [u -2.0]
            set x2 [expr {$xb + [u 2.0]}]
            set y2 [expr {$tap_top + [u 2.0]}]
            emit $group rect dnwell $x1 $y1 $x2 $y2
            emit $group rect nwell [expr {$x1 - [u 0.2]}] [expr {$y1 - [u 0.2]}] [expr {$x2 + [u 0.2]}] [expr {$y2 + [u 0.2]}]
            emit $group erase nwell [expr {$x1 + [u 0.9]}] [expr {$y1 + [u 0.9]}] [expr {$x2 - [u 0.9]}] [expr {$y2 - [u 0.9]}]
            set ring_y [expr {$y2 - [u 0.43]}]
            emit $group tap n [expr {$x1 + [u 0.3]}] $ring_y [expr {$x2 - [u 0.3]}] [expr {$ring_y + [u 0.16]}]
            emit $group via 1 [expr {$x1 + [u 0.45]}] [expr {$ring_y + [u 0.08]}]
            terminal $group vdd [expr {$x1 + [u 0.45]}] [expr {$ring_y + [u 0.08]}] up
            set low [expr {min($low, $y1 - [u 0.2])}]
            set high [expr {max($high, $y2 + [u 0.4])}]
        }
        emit $group tap [expr {$kind eq "p" ? "n" : "p"}] [expr {$xa - [u 0.6]}] $tap_y $xb $tap_top
        emit $group via 1 [expr {$xa - [u 0.45]}] [expr {$tap_y + [u 0.08]}]
        terminal $group $net [expr {$xa - [u 0.45]}] [expr {$tap_y + [u 0.08]}] up
    }
    set bounds($group) [list [expr {$low - [u 0.4]}] $high]
    incr index
}

# stack of bands from the top: groups, and the channels that their terminals drop into
set bands {array ch_array caps ch_caps}
set into(array,down) ch_array
set into(caps,down) ch_caps
for {set index 0} {$index < [llength $rows]} {incr index} {
    lappend bands row${index}_up row$index row${index}_down
    set into(row$index,up) row${index}_up
    set into(row$index,down) row${index}_down
}
foreach band $bands {
    set place($band) [llength [array names place]]
}

# collect each channel's attachments
foreach group [lmap band $bands {expr {[info exists drops($band)] ? $band : [continue]}}] {
    foreach item $drops($group) {
        lassign $item net x y direction
        set channel $into($group,$direction)
        lappend attached($channel) $net $x
        dict lappend spread $net $x
        dict set reach $net $place($channel) 1
    }
}

# give each net that spans channels a Metal4 trunk near the middle of its terminals, short ones first
proc free {x low high} {
    foreach trunk $::trunk_list {
        lassign $trunk other_x other_low other_high
        if {$other_low <= $high && $low <= $other_high && abs($x - $other_x) < [u $::trunk_pitch]} {
            return 0
        }
    }
    foreach zone $::keepout {
        lassign $zone channel x1 x2
        if {$low <= $channel && $channel <= $high && $x > $x1 - [u 0.4] && $x < $x2 + [u 0.4]} {
            return 0
        }
    }
    foreach group {array caps} {
        if {$low < $::place($group) && $::place($group) < $high} {
            foreach {x1 x2} [expr {[info exists ::blocked($group)] ? $::blocked($group) : {}}] {
                if {$x > $x1 - [u 0.4] && $x < $x2 + [u 0.4]} {
                    return 0
                }
            }
        }
    }
    return 1
}
set trunk_list {}
set keepout {}
set spans {}
dict for {net channels} $reach {
    if {[dict size $channels] > 1} {
        set indices [lsort -integer [dict keys $channels]]
        lappend spans [list $net [lindex $indices 0] [lindex $indices end]]
    }
}

# net of the other side, so that the two sides' trunks mirror each other
set mirrored {sump summ inp inm bfp bfm outp outm platep platem ngh ngl agh agl nh1 nl1 dh dl}
proc mirror {net} {
    set pairs [concat $::mirrored [lreverse $::mirrored]]
    if {[dict exists $pairs $net]} {
        return [dict get $pairs $net]
    }
    if {[regexp {^([ab])_(.*)$} $net -> chain rest]} {
        return [expr {$chain eq "a" ? "b" : "a"}]_$rest
    }
    return ""
}

# place shielded nets first, since their tracks keep the other trunks away
foreach span [lsort -command {apply {{a b} {
    set first [expr {([lindex $b 0] in $::shielded) - ([lindex $a 0] in $::shielded)}]
    expr {$first ? $first : ([lindex $a 2] - [lindex $a 1]) - ([lindex $b 2] - [lindex $b 1])}
}}} $spans] {
    lassign $span net low high
    if {[info exists trunk($net)]} {
        continue
    }
    set other [mirror $net]
    set guarded [expr {$net in $shielded}]
    set pitch [u $trunk_pitch]
    set xs [lsort -integer [dict get $spread $net]]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    set found ""
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$middle + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $pitch}]
        if {[free $x $low $high] && ($other eq "" || ([free [expr {-$x}] $low $high] && abs(2 * $x) >= $pitch))
            && (!$guarded || [lsearch [lmap k {-2 -1 1 2} {free [expr {$x + $k * $pitch}] $low $high}] 0] < 0)} {
            set found $x
            break
        }
    }
    if {$found eq ""} {
        error "no room for the trunk of $net"
    }
    lappend trunk_list [list $found $low $high]
    set trunk($net) [list $found $low $high]

    # add vss trunks two pitches off on both sides and keep other trunks off the net's tracks;
    # the empty pitch between keeps the net's capacitance to vss down
    if {$guarded} {
        set shield_trunk($net) [list [expr {$found - 2 * $pitch}] [expr {$found + 2 * $pitch}]]
        foreach k {-2 -1 1 2} {
            lappend trunk_list [list [expr {$found + $k * $pitch}] $low $high]
        }
        foreach channel [dict keys [dict get $reach $net]] {
            set xs $shield_trunk($net)
            foreach {other_net x} $attached([lindex $bands $channel]) {
                if {$other_net eq $net} {
                    lappend xs $x
                }
            }
            lappend keepout [list $channel [expr {[tcl::mathfunc::min {*}$xs] - [u 0.25]}] \
                [expr {[tcl::mathfunc::max {*}$xs] + [u 0.25]}]]
        }
    }
    if {$other ne ""} {
        lappend trunk_list [list [expr {-$found}] $low $high]
        set trunk($other) [list [expr {-$found}] $low $high]
    }
}

# pack each channel's nets onto tracks, left edge first
foreach channel [array names attached] {
    set extent [dict create]
    foreach {net x} $attached($channel) {
        dict lappend extent $net $x
    }
    set intervals {}
    set guarded {}
    dict for {net xs} $extent {
        if {[info exists trunk($net)]} {
            lappend xs [lindex $trunk($net) 0]
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - [u 0.25]}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + [u 0.25], $x1 + [u 0.8])}]
        if {$net in $shielded} {
            lappend guarded [list $net $x1 $x2]
        } else {
            lappend intervals [list $net $x1 $x2]
        }
    }
    set ends {}
    foreach interval [lsort -integer -index 1 $intervals] {
        lassign $interval net x1 x2
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] + [u 0.3] > $x1} {
            incr slot
        }
        if {$slot == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $slot $x2
        }
        set track($channel,$net) [list $slot $x1 $x2]
    }

    # put each shielded net on the outermost slots, between two vss tracks tied to its shield
    # trunks, so that no other drop crosses it
    foreach interval $guarded {
        lassign $interval net x1 x2
        set slot [llength $ends]
        set track($channel,$net) [list [expr {$slot + 1}] $x1 $x2]
        set ties $shield_trunk($net)
        set x1 [expr {min($x1, [tcl::mathfunc::min {*}$ties] - [u 0.25])}]
        set x2 [expr {max($x2, [tcl::mathfunc::max {*}$ties] + [u 0.25])}]
        set shield($channel,$net) [list [list $slot [expr {$slot + 2}]] $x1 $x2 $ties]
        lappend ends $x2 $x2 $x2
    }
    set tracks($channel) [llength $ends]
}

# tie each shield to the vss trunk in the channel nearest to it
lassign $trunk(vss) vss_x vss_low vss_high
foreach net $shielded {
    set best ""
    foreach key [array names shield *,$net] {
        set channel [lindex [split $key ,] 0]
        lassign $shield($key) slots x1 x2 ties
        if {$vss_low < $place($channel) && $place($channel) < $vss_high} {
            set distance [expr {max(0, $x1 - $vss_x, $vss_x - $x2)}]
            if {$best eq "" || $distance < [lindex $best 1]} {
                set best [list $key $distance]
            }
        }
    }
    if {$best eq ""} {
        error "the shield of $net meets no vss trunk"
    }
    set key [lindex $best 0]
    lassign $shield($key) slots x1 x2 ties
    set shield($key) [list $slots [expr {min($x1, $vss_x - [u 0.25])}] [expr {max($x2, $vss_x + [u 0.25])}] [linsert $ties end $vss_x]]
}

# stack the bands from the top
set y 0
foreach band $bands {
    if {[info exists bounds($band)]} {
        lassign $bounds($band) low high
        set origin($band) [expr {$y - $high}]
        set y [expr {$y - ($high - $low)}]
    } else {
        set count [expr {[info exists tracks($band)] ? $tracks($band) : 0}]
        set top_of($band) $y
        set y [expr {$y - 2 * [u 0.35] - $count * [u $track_pitch]}]
        set bottom_of($band) $y
    }
}

# centre line of a net's track, or of a slot
proc track_y {channel net} {
    slot_y $channel [lindex $::track($channel,$net) 0]
}
proc slot_y {channel slot} {
    set offset [expr {[u 0.35] + int(($slot + 0.5) * [u $::track_pitch])}]
    if {[string match *_up $channel]} {
        return [expr {$::bottom_of($channel) + $offset}]
    }
    expr {$::top_of($channel) - $offset}
}

# draw one group's shapes at its place
proc draw {group dy} {
    foreach shape $::shapes($group) {
        set args [lassign $shape op]
        switch $op {
            rect - erase {
                lassign $args layer x1 y1 x2 y2
                box values $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]
                if {$op eq "rect"} {
                    paint $layer
                } else {
                    erase $layer
                }
            }
            use {
                lassign $args cell x y flip
                box values $x [expr {$y + $dy}] $x [expr {$y + $dy}]
                if {$flip} {
                    getcell $cell h child 0 0 parent $x [expr {$y + $dy}]
                } else {
                    getcell $cell child 0 0 parent $x [expr {$y + $dy}]
                }
            }
            via {
                lassign $args level x y
                set half [expr {$level == 5 ? [u 0.31] : [u 0.1]}]
                box values [expr {$x - $half}] [expr {$y + $dy - $half}] [expr {$x + $half}] [expr {$y + $dy + $half}]
                sg13g2::via${level}_draw
            }
            tap {
                lassign $args type x1 y1 x2 y2
                box values $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]
                if {$type eq "p"} {
                    sg13g2::subconn_draw
                } else {
                    paint nsc
                    box grow c [u 0.07]
                    paint nsd
                    box values [expr {$x1 - [u 0.05]}] [expr {$y1 + $dy}] [expr {$x2 + [u 0.05]}] [expr {$y2 + $dy}]
                    paint metal1
                }
            }
        }
    }
}

# draw the groups and their drops
foreach group [array names shapes] {
    puts "drawing $group"
    draw $group $origin($group)
    foreach item $drops($group) {
        lassign $item net x y direction
        set channel $into($group,$direction)
        set y [expr {$y + $origin($group)}]
        set target [track_y $channel $net]
        box values [expr {$x - [u 0.1]}] [expr {min($y, $target)}] [expr {$x + [u 0.1]}] [expr {max($y, $target)}]
        paint metal2
        box values [expr {$x - [u 0.1]}] [expr {$target - [u 0.1]}] [expr {$x + [u 0.1]}] [expr {$target + [u 0.1]}]
        sg13g2::via2_draw
    }
}

# draw the tracks
foreach key [array names track] {
    lassign [split $key ,] channel net
    lassign $track($key) slot x1 x2
    set y [track_y $channel $net]
    box values $x1 [expr {$y - [u 0.1]}] $x2 [expr {$y + [u 0.1]}]
    paint metal3
    set label_at($net) [list metal3 [expr {($x1 + $x2) / 2}] $y]
}

# draw the trunks, with a via onto each of their tracks
foreach net [array names trunk] {
    lassign $trunk($net) x
    set ys {}
    foreach channel [array names attached] {
        if {[info exists track($channel,$net)]} {
            set y [track_y $channel $net]
            lappend ys $y
            box values [expr {$x - [u 0.1]}] [expr {$y - [u 0.1]}] [expr {$x + [u 0.1]}] [expr {$y + [u 0.1]}]
            sg13g2::via3_draw
        }
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    box values [expr {$x - [u 0.1]}] $y1 [expr {$x + [u 0.1]}] $y2
    paint metal4
    set label_at($net) [list metal4 $x [expr {($y1 + $y2) / 2}]]
}

# draw the shields: vss tracks beside each shielded track and trunks beside the net's trunk
foreach key [array names shield] {
    lassign [split $key ,] channel net
    lassign $shield($key) slots x1 x2 ties
    foreach slot $slots {
        set y [slot_y $channel $slot]
        box values $x1 [expr {$y - [u 0.1]}] $x2 [expr {$y + [u 0.1]}]
        paint metal3
        foreach x $ties {
            box values [expr {$x - [u 0.1]}] [expr {$y - [u 0.1]}] [expr {$x + [u 0.1]}] [expr {$y + [u 0.1]}]
            sg13g2::via3_draw
        }
        lappend shield_y($net) $y
    }
}
foreach net [array names shield_trunk] {
    set y1 [tcl::mathfunc::min {*}$shield_y($net)]
    set y2 [tcl::mathfunc::max {*}$shield_y($net)]
    foreach x $shield_trunk($net) {
        box values [expr {$x - [u 0.1]}] $y1 [expr {$x + [u 0.1]}] $y2
        paint metal4
    }
}

# label the ports and the probed inner nets
foreach {net text} [concat {*}[lmap port $ports {list $port $port}] $probes] {
    lassign $label_at($net) layer x y
    box values $x $y $x $y
    label $text c $layer
}

# write the GDS
select top cell
file mkdir build/layout
gds write build/layout/mdac1.gds
puts "wrote build/layout/mdac1.gds"
