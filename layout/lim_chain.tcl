# ==============================================================================================
# lim_chain.tcl  six limiter stages drawn in batch Magic
# ==============================================================================================
# Run from the project root; writes build/mag/lim_chain.mag and its device cells beside it.
#
# Each stage is a column of tiers (bleeds, loads, pair, mirror) right of its own channel of
# Metal4 tracks, one a net. In a row, Metal3 straps join the source and drain strips of the
# device cells and run left to the tracks; Metal2 buses above the row carry the gates. Metal5
# holds the supply rails and the links from one stage's outputs to the next one's inputs.

# ---- grid and helpers ------------------------------------------------------------------------

# The detectors' own tracks lie left of the stage's, so that the stage's straps and buses keep
# their length. Stage 1 also carries its detectors' ibp2 (ibx), divider taps (tp, tn) and the
# input detectors' own sa and sb, stage 6 the mirror's nets.
set track_nets  {vss ip vdd in ibp on cs op nb}
set stage_tracks(1) [concat {tp tn ibx saa sba sai sbi sa sb isum} $track_nets]
set stage_tracks(2) [concat {sa sb isum} $track_nets]
set stage_tracks(3) $stage_tracks(2)
set stage_tracks(4) $stage_tracks(2)
set stage_tracks(5) $stage_tracks(2)
set stage_tracks(6) [concat {pg rsum sa sb isum} $track_nets]
set track_pitch 0.8
set unit_gap    0.5
set ring_margin 0.6
set ring_width  0.3
set block_gap   1.5
set tier_gap    1.5

set shapes   [dict create]
set devices  {}
set track_span [dict create]

proc snap {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    global shapes
    dict lappend shapes $layer [list [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] \
                                           [expr {$x + $half}] [expr {$y + $half}] }

# A track runs only between its lowest and highest connection: long parallel Metal4 adds
# more coupling between the outputs than the devices load them with.
proc track_use {stage net y} {
    global track_span
    dict lappend track_span $stage,$net $y
}

# A net name may carry a suffix (sa.i): its own span on the track of its base name.
proc track_x {stage_x net} {
    global stage_tracks track_pitch column_stage
    set tracks $stage_tracks($column_stage([snap $stage_x]))
    set index [lsearch -exact $tracks [lindex [split $net .] 0]]
    if {$index < 0} { error "no track $net at $stage_x" }
    return [expr {$stage_x + 0.3 + $index * $track_pitch}]
}

# A device cell: strips k = 0..nf alternate between nets even and odd.
proc unit {name type w l nf gate even odd} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} { lappend nets [expr {$k % 2 ? $odd : $even}] }
    return [dict create name $name type $type w $w l $l nf $nf gate $gate nets $nets]
}

proc half_width {u} {
    return [expr {[dict get $u nf] * ([dict get $u l] + 0.38) / 2.0 + 0.15}]
}

# ---- tap ring --------------------------------------------------------------------------------

# Diffusion 0.3 um wide with contacts 0.07 um inside it; the contacts stop short of the corners.
proc ring {kind x1 y1 x2 y2} {
    global ring_width
    set diff [expr {$kind eq "n" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "n" ? "psc" : "nsc"}]
    set r $ring_width
    foreach layer [list metal1 $diff] {
        rect $layer $x1 $y1 $x2 [expr {$y1 + $r}]
        rect $layer $x1 [expr {$y2 - $r}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + $r}] $y2
        rect $layer [expr {$x2 - $r}] $y1 $x2 $y2
    }
    rect $cont [expr {$x1 + $r + 0.3}] [expr {$y1 + 0.07}] [expr {$x2 - $r - 0.3}] [expr {$y1 + $r - 0.07}]
    rect $cont [expr {$x1 + $r + 0.3}] [expr {$y2 - $r + 0.07}] [expr {$x2 - $r - 0.3}] [expr {$y2 - 0.07}]
    rect $cont [expr {$x1 + 0.07}] [expr {$y1 + $r + 0.3}] [expr {$x1 + $r - 0.07}] [expr {$y2 - $r - 0.3}]
    rect $cont [expr {$x2 - $r + 0.07}] [expr {$y1 + $r + 0.3}] [expr {$x2 - 0.07}] [expr {$y2 - $r - 0.3}]
    if {$kind eq "p"} { rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}] }
}

# ---- tier ------------------------------------------------------------------------------------

# rows: {w straps buses ?below?} each; blocks: {kind body units-of-row-0 units-of-row-1 ...}
# each. Returns the tier's top edge.
# A row too narrow for its straps (below = 1) has them under its diffusion, each strip reaching
# its own on a Metal2 riser.
proc tier {stage stage_x x0 y0 rows blocks} {
    global unit_gap ring_margin ring_width block_gap devices

    # rows: diffusion bottom, strap and bus heights
    set y [expr {$y0 + $ring_width + $ring_margin}]
    set row_geometry {}
    foreach row $rows {
        lassign $row w strap_nets bus_nets below
        if {$below eq ""} { set below 0 }
        set strap_y [dict create]
        set count [llength $strap_nets]
        set i 0
        foreach net $strap_nets {
            if {$below} {
                dict set strap_y $net [expr {$y + 0.1 + $i * 0.45}]
            } else {
                dict set strap_y $net [expr {$y + $w * ($i + 0.5) / $count}]
            }
            incr i
        }
        if {$below} { set y [expr {$y + 0.1 + ($count - 1) * 0.45 + 0.55}] }
        set bus_y [dict create]
        set i 0
        foreach net $bus_nets {
            if {$net ne "-"} { dict set bus_y $net [expr {$y + $w + 0.55 + $i * 0.45}] }
            incr i
        }
        set top [expr {$y + $w + 0.55 + ([llength $bus_nets] - 1) * 0.45 + 0.1}]
        lappend row_geometry [list $y $w $strap_y $bus_y $below]
        set y [expr {$top + $ring_margin}]
    }
    set ring_top [expr {$y + $ring_width}]

    # blocks left to right
    set reach [dict create]
    set x $x0
    foreach block $blocks {
        set kind [lindex $block 0]
        set body [lindex $block 1]
        set width 0
        foreach units [lrange $block 2 end] {
            set row_width [expr {-$unit_gap}]
            foreach u $units { set row_width [expr {$row_width + 2 * [half_width $u] + $unit_gap}] }
            if {$row_width > $width} { set width $row_width }
        }
        set x_units [expr {$x + $ring_width + $ring_margin}]
        set x_right [expr {$x_units + $width + $ring_margin + $ring_width}]

        set r 0
        foreach units [lrange $block 2 end] {
            lassign [lindex $row_geometry $r] y_diff w strap_y bus_y below
            set xc $x_units
            foreach u $units {
                set hw [half_width $u]
                set cx [expr {$xc + $hw}]
                set nf [dict get $u nf]
                set l  [dict get $u l]
                set p  [expr {$l + 0.38}]
                set cy [expr {$y_diff + $w / 2.0 + 0.095}]
                lappend devices [list [dict get $u name] [dict get $u type] $w $l $nf [snap $cx] [snap $cy]]

                # source and drain strips onto their straps
                set k 0
                foreach net [dict get $u nets] {
                    set xs [expr {$cx + ($k - $nf / 2.0) * $p}]
                    square via2 $xs [dict get $strap_y $net] 0.1
                    if {$below} {
                        rect metal2 [expr {$xs - 0.13}] [expr {[dict get $strap_y $net] - 0.16}] \
                                    [expr {$xs + 0.13}] [expr {$y_diff + $w / 2.0}]
                        rect metal1 [expr {$xs - 0.08}] [expr {$y_diff - 0.4}] \
                                    [expr {$xs + 0.08}] [expr {$y_diff + $w / 2.0}]
                    }
                    dict set reach $stage $r strap $net $xs
                    incr k
                }

                # gate bar, riser and via to the bus
                set top [expr {$y_diff + $w}]
                set gx1 [expr {$cx - $nf * $p / 2.0 + 0.19 + 0.02}]
                set gx2 [expr {$cx + $nf * $p / 2.0 - 0.19 - 0.02}]
                rect metal1 $gx1 [expr {$top + 0.14}] $gx2 [expr {$top + 0.30}]
                set by [dict get $bus_y [dict get $u gate]]
                rect metal1 [expr {$cx - 0.15}] [expr {$top + 0.14}] [expr {$cx + 0.15}] [expr {$by + 0.15}]
                square via1 $cx $by 0.1
                dict set reach $stage $r bus [dict get $u gate] $cx

                set xc [expr {$cx + $hw + $unit_gap}]
            }
            incr r
        }

        # tap ring, tied to the body's strap on its left side
        ring $kind $x $y0 $x_right $ring_top
        set r 0
        foreach units [lrange $block 2 end] {
            set strap_y [lindex $row_geometry $r 2]
            if {[dict exists $strap_y $body]} {
                set xv [expr {$x + $ring_width / 2.0}]
                set yv [dict get $strap_y $body]
                rect metal2 [expr {$xv - 0.4}] [expr {$yv - 0.1}] [expr {$xv + 0.4}] [expr {$yv + 0.1}]
                square via1 $xv $yv 0.1
                square via2 $xv $yv 0.1
                dict set reach $stage $r strap $body [expr {max($xv, [dict get $reach $stage $r strap $body])}]
                break
            }
            incr r
        }
        set x [expr {$x_right + $block_gap}]
    }

    # straps and buses run left to the stage's tracks
    set r 0
    foreach geometry $row_geometry {
        lassign $geometry y_diff w strap_y bus_y below
        dict for {net y_strap} $strap_y {
            set xt [track_x $stage_x $net]
            set xe [dict get $reach $stage $r strap $net]
            rect metal3 [expr {$xt - 0.15}] [expr {$y_strap - 0.1}] [expr {$xe + 0.15}] [expr {$y_strap + 0.1}]
            square via3 $xt $y_strap 0.1
            track_use $stage $net $y_strap
        }
        dict for {net y_bus} $bus_y {
            set xt [track_x $stage_x $net]
            set xe [dict get $reach $stage $r bus $net]
            rect metal2 [expr {$xt - 0.15}] [expr {$y_bus - 0.1}] [expr {$xe + 0.15}] [expr {$y_bus + 0.1}]
            rect metal3 [expr {$xt - 0.4}] [expr {$y_bus - 0.1}] [expr {$xt + 0.4}] [expr {$y_bus + 0.1}]
            square via2 $xt $y_bus 0.1
            square via3 $xt $y_bus 0.1
            track_use $stage $net $y_bus
        }
        incr r
    }
    return [list $x $ring_top]
}

# ---- stage -----------------------------------------------------------------------------------

# Stage 1: pair 60u/0.5u ng12 a side as a quad of 5u fingers, ABBA over BAAB, the bleed-share
# fingers M3A and M3B at opposite ends and dummies outside them. Stages 2-6: 12u/0.3u ng5 a side,
# single fingers ABBAABBAAB in one row between M3A and M3B.
proc stage {s stage_x y0} {
    global stage_tracks track_pitch tier_gap pair_span
    set first [expr {$s == 1}]
    set x0 [expr {$stage_x + 0.3 + [llength $stage_tracks($s)] * $track_pitch + 0.6}]
    set n "s$s"

    # bleeds and bleed reference: fingers of one 1.5u/2u device, so that the bleed is an exact
    # multiple of the share that MNR carries; MB1/MB2 interdigitated, MNR in its own row
    set nr [expr {$first ? 3 : 2}]
    set reference [list [unit ${n}_MNR sg13_lv_nmos 1.5 2 $nr nb nb vss]]
    set bleed_row [list 1.5 {on vss op} {nb}]
    set reference_row [list 1.5 {vss nb} {nb}]
    if {$first} {
        set rows [list $bleed_row $bleed_row $reference_row]
        set bleeds [list [list [unit ${n}_MB1a sg13_lv_nmos 1.5 2 5 nb on vss] \
                               [unit ${n}_MB2a sg13_lv_nmos 1.5 2 4 nb op vss]] \
                         [list [unit ${n}_MB2b sg13_lv_nmos 1.5 2 5 nb op vss] \
                               [unit ${n}_MB1b sg13_lv_nmos 1.5 2 4 nb on vss]]]
    } else {
        set rows [list $bleed_row $reference_row]
        set bleeds {}
        foreach {name net} {MB1a on MB2a op MB2b op MB1b on MB1c on MB2c op} {
            lappend bleeds [unit ${n}_$name sg13_lv_nmos 1.5 2 1 nb $net vss]
        }
        set bleeds [list $bleeds]
    }
    lassign [tier $s $stage_x $x0 $y0 $rows \
        [list [concat [list n vss] $bleeds [list $reference]]]] x_end y

    # diode loads, each in its own well at its source: stage 1 ABBA across three wells; stages
    # 2-6 one two-finger device a well, source strips outside, because each well hangs on an
    # output and its capacitance sets the stage's pole
    if {$first} {
        set wl 2
        set loads [list [list p on  [list [unit ${n}_ML1a sg13_lv_pmos $wl 0.5 6 vss vss on]]] \
                        [list p op  [list [unit ${n}_ML2a sg13_lv_pmos $wl 0.5 5 vss vss op] \
                                          [unit ${n}_ML2b sg13_lv_pmos $wl 0.5 6 vss vss op]]] \
                        [list p on  [list [unit ${n}_ML1b sg13_lv_pmos $wl 0.5 5 vss vss on]]]]
    } else {
        set wl 2.4
        set loads [list [list p on  [list [unit ${n}_ML1 sg13_lv_pmos $wl 0.3 2 vss on vss]]] \
                        [list p op  [list [unit ${n}_ML2 sg13_lv_pmos $wl 0.3 2 vss op vss]]]]
    }
    lassign [tier $s $stage_x $x0 [expr {$y + $tier_gap}] \
        [list [list $wl {on vss op} {vss}]] $loads] x_end y

    # input pair in the common-source well
    set wp  [expr {$first ? 5 : 2.4}]
    set lp  [expr {$first ? 0.5 : 0.3}]
    set nfp [expr {$first ? 3 : 2}]
    set dummy_left  [unit ${n}_MDa sg13_lv_pmos $wp $lp $nfp cs cs cs]
    set dummy_right [unit ${n}_MDb sg13_lv_pmos $wp $lp $nfp cs cs cs]
    set a1 [unit ${n}_M1a sg13_lv_pmos $wp $lp $nfp ip on cs]
    set b1 [unit ${n}_M2a sg13_lv_pmos $wp $lp $nfp in op cs]
    set b2 [unit ${n}_M2b sg13_lv_pmos $wp $lp $nfp in op cs]
    set a2 [unit ${n}_M1b sg13_lv_pmos $wp $lp $nfp ip on cs]
    set share_a [unit ${n}_M3A sg13_lv_pmos $wp $lp 1 ip nb cs]
    set share_b [unit ${n}_M3B sg13_lv_pmos $wp $lp 1 in nb cs]
    set pair_row [list $wp {on cs op nb} {ip cs in}]
    if {$first} {
        set dummy_left2  [unit ${n}_MDc sg13_lv_pmos $wp $lp $nfp cs cs cs]
        set dummy_right2 [unit ${n}_MDd sg13_lv_pmos $wp $lp $nfp cs cs cs]
        set b3 [unit ${n}_M2c sg13_lv_pmos $wp $lp $nfp in op cs]
        set a3 [unit ${n}_M1c sg13_lv_pmos $wp $lp $nfp ip on cs]
        set a4 [unit ${n}_M1d sg13_lv_pmos $wp $lp $nfp ip on cs]
        set b4 [unit ${n}_M2d sg13_lv_pmos $wp $lp $nfp in op cs]
        set rows   [list $pair_row $pair_row]
        set blocks [list [list p cs [list $dummy_left $share_a $a1 $b1 $b2 $a2 $dummy_right] \
                                    [list $dummy_left2 $b3 $a3 $a4 $b4 $share_b $dummy_right2]]]
    } else {
        # five single fingers a side, ABBAABBAAB
        set units [list $dummy_left $share_a]
        set k 0
        foreach side {A B B A A B B A A B} {
            incr k
            if {$side eq "A"} {
                lappend units [unit ${n}_M1_$k sg13_lv_pmos $wp $lp 1 ip on cs]
            } else {
                lappend units [unit ${n}_M2_$k sg13_lv_pmos $wp $lp 1 in op cs]
            }
        }
        lappend units $share_b $dummy_right
        set rows   [list $pair_row]
        set blocks [list [list p cs $units]]
    }
    set y_pair [expr {$y + $tier_gap}]
    lassign [tier $s $stage_x $x0 $y_pair $rows $blocks] x_pair y
    if {$x_pair > $x_end} { set x_end $x_pair }
    set pair_span($s) [list $y_pair $y]

    # stage 1: the input's detector pairs and the divider next to the pair tier, where the ip
    # and in tracks end
    if {$first} {
        lassign [detector_pairs $s $stage_x $x0 [expr {$y + $tier_gap}] i {ip in}] x_inputs y
        lassign [divider $s $stage_x $x0 [expr {$y + $tier_gap}]] x_inputs y
        lassign [detector_pairs $s $stage_x $x0 [expr {$y + $tier_gap}] a {tp tn}] x_inputs y
    }

    # tail and its reference: MR between the halves of MT
    set nft [expr {$first ? 13 : 6}]
    set wt  [expr {$first ? 2 : 4}]
    lassign [tier $s $stage_x $x0 [expr {$y + $tier_gap}] \
        [list [list $wt {vdd ibp cs} {ibp}]] \
        [list [list p vdd [list [unit ${n}_MTa sg13_lv_pmos $wt 1 $nft ibp cs vdd] \
                                [unit ${n}_MR  sg13_lv_pmos $wt 1 2    ibp ibp vdd] \
                                [unit ${n}_MTb sg13_lv_pmos $wt 1 $nft ibp vdd cs]]]]] x_mirror y
    if {$x_mirror > $x_end} { set x_end $x_mirror }
    return [list $x_end $y $x0]
}

# ---- rssi detectors --------------------------------------------------------------------------

# Pairs of 9:1 on 0.3u/0.13u units, each pair in its own well at its common source; tails of
# one 4u/1u finger. The pair row is too narrow for in-row straps, so they sit below it.
set detector_k          9
set detector_pair_w     0.3
set detector_pair_l     0.13
set detector_tail_w     4
set detector_tail_l     1

# The pair tier takes the outputs' taps, so it sits at the end of the tracks it reads; its tails
# sit above the stage's own, on the stage's reference line, and reach the pairs on the sa and sb
# tracks. tag names the detector (o, i, a); gates are the nets of its ip and in.
proc detector_pairs {s stage_x x0 y0 tag gates} {
    global detector_k detector_pair_w detector_pair_l
    lassign $gates gp gn
    set n "s${s}_D$tag"
    set sa [expr {$tag eq "o" ? "sa" : "sa$tag"}]
    set sb [expr {$tag eq "o" ? "sb" : "sb$tag"}]
    set w $detector_pair_w
    set l $detector_pair_l
    set k $detector_k

    # small devices into isum, big ones to vss; the gate buses a slot apart
    set pair_a [list p $sa [list [unit ${n}_M1S sg13_lv_pmos $w $l 1  $gp $sa isum] \
                                 [unit ${n}_M1B sg13_lv_pmos $w $l $k $gn $sa vss]]]
    set pair_b [list p $sb [list [unit ${n}_M2S sg13_lv_pmos $w $l 1  $gn $sb isum] \
                                 [unit ${n}_M2B sg13_lv_pmos $w $l $k $gp $sb vss]]]
    return [tier $s $stage_x $x0 $y0 [list [list $w [list $sa $sb isum vss] [list $gp - $gn] 1]] \
        [list $pair_a $pair_b]]
}

# One tier holds the tails of every detector of the column, each with its own sa and sb straps.
proc detector_tails {s stage_x x0 y0 tags bias} {
    global detector_tail_w detector_tail_l
    set w $detector_tail_w
    set l $detector_tail_l
    set straps vdd
    set units {}
    foreach tag $tags {
        set n "s${s}_D$tag"
        set sa [expr {$tag eq "o" ? "sa" : "sa$tag"}]
        set sb [expr {$tag eq "o" ? "sb" : "sb$tag"}]
        lappend straps $sa $sb
        lappend units [unit ${n}_MTA sg13_lv_pmos $w $l 1 $bias $sa vdd] \
                      [unit ${n}_MTB sg13_lv_pmos $w $l 1 $bias vdd $sb]
    }
    return [tier $s $stage_x $x0 $y0 [list [list $w $straps [list $bias]]] [list [list p vdd $units]]]
}

# Divider of rssi_det_att: straight rppd bars in series, RA1, RB and RA2 of 3, 4 and 3 bars,
# folded at alternate ends. Returns the top edge.
set divider_w     0.5
set divider_l     46
set divider_pitch 1.4
set divider_bars  {RA1 3 RB 4 RA2 3}

proc divider {s stage_x x0 y0} {
    global divider_w divider_l divider_pitch divider_bars resistors
    set head [expr {$divider_l / 2.0 + 0.28}]
    set cx   [expr {$x0 + 0.8 + $head}]
    set left  [expr {$cx - $head}]
    set right [expr {$cx + $head}]
    set bar 0
    set y [expr {$y0 + 0.6}]
    foreach {name count} $divider_bars {
        for {set i 1} {$i <= $count} {incr i} {
            lappend resistors [list s${s}_${name}_$i $divider_w $divider_l [snap $cx] [snap $y]]
            set bar_y($bar) $y
            incr bar
            set y [expr {$y + $divider_pitch}]
        }
    }

    # folds at the right end after even bars, at the left end after odd ones
    for {set b 0} {$b < $bar - 1} {incr b} {
        set xe [expr {$b % 2 ? $left : $right}]
        rect metal2 [expr {$xe - 0.15}] [expr {$bar_y($b) - 0.15}] [expr {$xe + 0.15}] [expr {$bar_y([expr {$b + 1}]) + 0.15}]
    }

    # ends onto the tracks: ip, tp after RA1, tn after RB, in
    set taps [list ip $left $bar_y(0) tp $right $bar_y(2) tn $right $bar_y(6) in $left $bar_y(9)]
    foreach {net xe ye} $taps {
        set xt [track_x $stage_x $net]
        rect metal3 [expr {$xt - 0.15}] [expr {$ye - 0.1}] [expr {$xe + 0.15}] [expr {$ye + 0.1}]
        rect metal2 [expr {$xe - 0.15}] [expr {$ye - 0.3}] [expr {$xe + 0.15}] [expr {$ye + 0.3}]
        square via2 $xe $ye 0.1
        square via3 $xt $ye 0.1
        track_use $s $net $ye
    }
    return [list [expr {$right + 0.6}] [expr {$y - $divider_pitch + 0.6}]]
}

# ---- rssi mirror ------------------------------------------------------------------------------

# NMOS diode of four 2u/2u fingers and one finger out; PMOS 1:1 of two 2u/2u fingers each.
proc mirror {s stage_x x0 y0} {
    global tier_gap
    set n "s${s}_X"
    lassign [tier $s $stage_x $x0 $y0 [list [list 2 {vss isum pg} {isum}]] \
        [list [list n vss [list [unit ${n}_MN1 sg13_lv_nmos 2 2 4 isum vss isum] \
                                [unit ${n}_MN2 sg13_lv_nmos 2 2 1 isum vss pg]]]]] x_end y
    lassign [tier $s $stage_x $x0 [expr {$y + $tier_gap}] [list [list 2 {vdd pg rsum} {pg}]] \
        [list [list p vdd [list [unit ${n}_MP1 sg13_lv_pmos 2 2 2 pg vdd pg] \
                                [unit ${n}_MP2 sg13_lv_pmos 2 2 2 pg vdd rsum]]]]] x_top y
    if {$x_top > $x_end} { set x_end $x_top }
    return [list $x_end $y]
}

# ---- chain -----------------------------------------------------------------------------------

# Each column's detector pairs below its stage, their tails above it; stage 6's column holds the
# mirror on top.
set stage_x {}
set resistors {}
set x 0
set y_top 0
for {set s 1} {$s <= 6} {incr s} {
    lappend stage_x $x
    set column_stage([snap $x]) $s
    set x0 [expr {$x + 0.3 + [llength $stage_tracks($s)] * $track_pitch + 0.6}]
    lassign [detector_pairs $s $x $x0 0 o {op on}] x_column y
    lassign [stage $s $x [expr {$y + $tier_gap}]] x_end y
    set y_stage($s) $y
    set tags o
    if {$s == 1} { set tags {o i a} }
    set bias [expr {$s == 1 ? "ibx" : "ibp"}]
    lassign [detector_tails $s $x $x0 [expr {$y + $tier_gap}] $tags $bias] x_d y
    if {$x_d > $x_column} { set x_column $x_d }
    if {$s == 6} {
        lassign [mirror $s $x $x0 [expr {$y + $tier_gap}]] x_d y
        if {$x_d > $x_column} { set x_column $x_d }
    }
    if {$x_column > $x_end} { set x_end $x_column }
    if {$y > $y_top} { set y_top $y }
    set x $x_end
}
set x_right $x

# rails, links and tracks
# Links run below and above the receiving stage's pair tier, apart, to keep op-on coupling low.
set y_vss  [expr {-2.0}]
set y_isum [expr {$y_top + 1.0}]
set y_vdd  [expr {$y_top + 2.5}]
rect metal5 0 [expr {$y_vss - 0.5}] $x_right [expr {$y_vss + 0.5}]
rect metal5 0 [expr {$y_vdd - 0.5}] $x_right [expr {$y_vdd + 0.5}]

# detectors' drains joined above the columns
set x1 [track_x [lindex $stage_x 0] isum]
set x2 [track_x [lindex $stage_x 5] isum]
rect metal5 [expr {$x1 - 0.15}] [expr {$y_isum - 0.15}] [expr {$x2 + 0.15}] [expr {$y_isum + 0.15}]
for {set s 1} {$s <= 6} {incr s} {
    set xt [track_x [lindex $stage_x [expr {$s - 1}]] isum]
    square via4 $xt $y_isum 0.1
    track_use $s isum $y_isum
}

# ibp2 to stage 1's detectors, from the top of stage 2's tail tier
set y_link [expr {$y_stage(2) + 0.75}]
set x1 [track_x [lindex $stage_x 0] ibx]
set x2 [track_x [lindex $stage_x 1] ibp]
rect metal5 [expr {$x1 - 0.15}] [expr {$y_link - 0.15}] [expr {$x2 + 0.15}] [expr {$y_link + 0.15}]
square via4 $x1 $y_link 0.1
square via4 $x2 $y_link 0.1
track_use 1 ibx $y_link
track_use 2 ibp $y_link
for {set s 1} {$s <= 6} {incr s} {
    set sx [lindex $stage_x [expr {$s - 1}]]
    track_use $s vss [expr {$y_vss - 0.5}]
    track_use $s vss [expr {$y_vdd + 0.5}]
    track_use $s vdd [expr {$y_vss - 0.5}]
    track_use $s vdd [expr {$y_vdd + 0.5}]
    square via4 [track_x $sx vss] $y_vss 0.1
    square via4 [track_x $sx vdd] $y_vdd 0.1
    if {$s < 6} {
        set nx [lindex $stage_x $s]
        lassign $pair_span([expr {$s + 1}]) y_low y_high
        foreach {from to y_link} [list op ip [expr {$y_high + 0.6}] on in [expr {$y_low - 0.75}]] {
            set x1 [track_x $sx $from]
            set x2 [track_x $nx $to]
            rect metal5 [expr {$x1 - 0.15}] [expr {$y_link - 0.15}] [expr {$x2 + 0.15}] [expr {$y_link + 0.15}]
            square via4 $x1 $y_link 0.1
            square via4 $x2 $y_link 0.1
            track_use $s $from $y_link
            track_use [expr {$s + 1}] $to $y_link
        }
    }
}
for {set s 1} {$s <= 6} {incr s} {
    set sx [lindex $stage_x [expr {$s - 1}]]
    foreach key [dict keys $track_span $s,*] {
        set net [lindex [split $key ,] 1]
        set ys [lsort -real [dict get $track_span $key]]
        set xt [track_x $sx $net]
        set track_bottom($s,$net) [expr {[lindex $ys 0] - 0.15}]
        set track_top [expr {max([lindex $ys end] + 0.15, $track_bottom($s,$net) + 0.8)}]
        rect metal4 [expr {$xt - 0.1}] $track_bottom($s,$net) [expr {$xt + 0.1}] $track_top
    }
}

# ---- cells -----------------------------------------------------------------------------------

set made [dict create]
foreach device $devices {
    lassign $device name type w l nf
    set key "$type $w $l $nf"
    if {![dict exists $made $key]} {
        dict set made $key [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf \
                                guard 0 botc 0 viagate 0]
    }
}

cellname create lim_chain
load lim_chain
foreach device $devices {
    lassign $device name type w l nf cx cy
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    select cell [getcell [dict get $made "$type $w $l $nf"] child 0 0]
    identify $name
}

# divider bars along x: the generated bar goes out to GDS for its EXTBlock marker and comes
# back read-only, so that the marker stays in the GDS written from lim_chain
set generated [magic::gencell_makecell sg13g2::rppd w $divider_w l $divider_l m 1 nx 1 \
                   guard 0 bar 0]
file mkdir build/mag
load $generated
gds write build/mag/rppd_generated.gds
exec $::env(PYTHON_EXE) layout/rppd_extblock.py build/mag/rppd_generated.gds \
    build/mag/rppd_bar.gds rppd_bar
gds readonly true
gds read [file normalize build/mag/rppd_bar.gds]
set bar_cell rppd_bar
load lim_chain
foreach resistor $resistors {
    lassign $resistor name w l cx cy
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    select cell [getcell $bar_cell 90 child 0 0]
    identify $name
}
select clear

# Metals before diffusions and contacts, so that each contact keeps its own layers.
foreach layer {nwell metal1 metal2 metal3 metal4 metal5 psd nsd psc nsc via1 via2 via3 via4} {
    if {![dict exists $shapes $layer]} { continue }
    foreach box [dict get $shapes $layer] {
        lassign $box x1 y1 x2 y2
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }
}

# ---- ports, in the order of the lim_chain subcircuit -----------------------------------------

proc port_label {name index layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc track_pin {name index stage net} {
    global track_bottom stage_x
    set xt [track_x [lindex $stage_x [expr {$stage - 1}]] $net]
    set y $track_bottom($stage,$net)
    port_label $name $index metal4 [expr {$xt - 0.1}] $y [expr {$xt + 0.1}] [expr {$y + 0.2}]
}
port_label vdd 1 metal5 0 [expr {$y_vdd - 0.5}] 1 [expr {$y_vdd + 0.5}]
port_label vss 2 metal5 0 [expr {$y_vss - 0.5}] 1 [expr {$y_vss + 0.5}]
track_pin ip  3 1 ip
track_pin in  4 1 in
track_pin op1 5 1 op
track_pin on1 6 1 on
track_pin op  7 6 op
track_pin on  8 6 on
for {set s 1} {$s <= 6} {incr s} {
    track_pin ibp$s [expr {8 + $s}] $s ibp
}
track_pin rsum 15 6 rsum

# ---- write -----------------------------------------------------------------------------------

file mkdir build/mag
cd build/mag
writeall force
puts [format "lim_chain: %.2f um x %.2f um" $x_right [expr {$y_vdd - $y_vss + 1.0}]]
quit -noprompt
