# ==============================================================================================
# trim_dac.tcl  segmented trim DAC drawn in batch Magic
# ==============================================================================================
# Run from the project root; writes build/mag/trim_dac/trim_dac.mag and its device cells there.
#
# The long units (0.3u/30u) stand in four columns of single-unit devices, two pairs of columns
# each facing a channel of Metal2 drain tracks, with a substrate tap and the vss spine between
# the pairs. Below the array one Metal3 bus a net carries the drains, vg and vss right to a
# channel of Metal4 tracks, beside which the switches, their gate drivers and the kick stand in
# tiers as in lim_chain.tcl.

# ---- grid and helpers ------------------------------------------------------------------------

set row_pitch     1.2
set unit_w        0.3
set unit_l        30
set unit_half     15.34
set strip_offset  15.19
set tap_margin    0.6
set lane_pitch    1.2
set lane_edge     0.75
set bus_pitch     1.2

set track_pitch 0.8
set unit_gap    0.5
set ring_margin 0.6
set ring_width  0.3
set block_gap   1.5
set tier_gap    1.5

set shapes     [dict create]
set devices    {}
set track_span [dict create]

proc snap {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    global shapes
    dict lappend shapes $layer [list [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

# A via's centre on the grid first, so that its cut keeps its full size.
proc square {layer x y half} {
    set x [snap $x]
    set y [snap $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc track_use {net y} {
    global track_span
    dict lappend track_span $net $y
}

proc track_x {net} {
    global track_nets track_pitch channel_x
    set index [lsearch -exact $track_nets $net]
    if {$index < 0} { error "no track $net" }
    return [expr {$channel_x + 0.3 + $index * $track_pitch}]
}

# A device cell: strips k = 0..nf alternate between nets even and odd.
proc unit {name type w l nf gate even odd} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} { lappend nets [expr {$k % 2 ? $odd : $even}] }
    return [dict create name $name type $type w $w l $l nf $nf gate $gate nets $nets]
}

# A single finger under 0.3 um gets dog-bone contacts, which move its strips 0.03 um out.
proc strip_pitch {u} {
    set l [dict get $u l]
    if {[dict get $u w] < 0.3 && [dict get $u nf] == 1} { return [expr {$l + 0.44}] }
    return [expr {$l + 0.38}]
}

proc half_width {u} {
    return [expr {[dict get $u nf] * [strip_pitch $u] / 2.0 + 0.15}]
}

# ---- unit array ------------------------------------------------------------------------------

# Four columns: L, R, L, R. An L column has its source strip on the spine at its left and its
# drain strip on the channel at its right; an R column the other way round. Each channel holds
# one lane a drain net, vg for the reference's drains and vss for the dummies.
set columns     4
set active_rows 114
set rows        [expr {$active_rows + 2}]
set lane_nets   {vss vg du0 du1 du2 du3 du4 du5 du6 db3 db2 db1 db0 dh}
set bus_order   {dh db0 db1 db2 db3 du6 du5 du4 du3 du2 du1 du0 vg vss}
set lane_count  [llength $lane_nets]
set channel_width [expr {2 * $lane_edge + ($lane_count - 1) * $lane_pitch}]

# element drain nets
set drain [dict create ref vg b3 db3 b2 db2 b1 db1 b0 db0 mha hm mhb dh dummy vss]
for {set k 0} {$k <= 6} {incr k} { dict set drain u$k du$k }

# Placement about a common centroid: every slot has a twin mirrored through the array's centre
# (column 3 - c, row 113 - a), and each element of an even count takes twins only, so that a
# linear gradient in x or y moves its centroid no more than the reference's. The reference is
# dealt across the whole array among the elements rather than beside them, so that the mirror's
# gain holds against a gradient as well as each element's share does. The twins are dealt in a
# stride sequence over the lower half, row by row in a snake, to spread each element.
set pair_count [dict create ref 162 u0 8 u1 8 u2 8 u3 8 u4 8 u5 8 u6 8 b3 4 b2 2 b1 1 dummy 1]
set keys {}
set order 0
dict for {element count} $pair_count {
    for {set k 0} {$k < $count} {incr k} {
        lappend keys [list [expr {($k + 0.5) / $count}] $order $element]
    }
    incr order
}
set sequence {}
foreach key [lsort -real -index 0 [lsort -integer -index 1 $keys]] { lappend sequence [lindex $key 2] }

# The centre four slots hold the odd ones out: the half unit's two devices side by side across
# the middle spine (their hm link crosses it on Metal3), the LSB and a dummy.
set centre [expr {$active_rows / 2 - 1}]
set slot(1,$centre) mha
set slot(2,$centre) mhb
set slot(2,[expr {$centre + 1}]) b0
set slot(1,[expr {$centre + 1}]) dummy
set i 0
for {set a 0} {$a <= $centre} {incr a} {
    set cs [expr {$a % 2 ? {3 2 1 0} : {0 1 2 3}}]
    foreach c $cs {
        if {[info exists slot($c,$a)]} { continue }
        set element [lindex $sequence $i]
        set slot($c,$a) $element
        set slot([expr {$columns - 1 - $c}],[expr {$active_rows - 1 - $a}]) $element
        incr i
    }
}
if {$i != [llength $sequence]} { error "array: $i slots for [llength $sequence] twins" }

# column centres, spine taps and channel lanes along x
set x 0
for {set c 0} {$c < $columns} {incr c} {
    if {$c % 2 == 0} {
        set spine_x($c) [expr {$x + 0.15}]
        set x [expr {$x + 0.3 + $tap_margin}]
        set column_x($c) [expr {$x + $unit_half}]
        set x [expr {$x + 2 * $unit_half}]
        set lane_x0([expr {$c / 2}]) [expr {$x + $lane_edge}]
        set x [expr {$x + $channel_width}]
    } else {
        set column_x($c) [expr {$x + $unit_half}]
        set x [expr {$x + 2 * $unit_half + $tap_margin}]
    }
}
set spine_x($columns) [expr {$x + 0.15}]
set array_right [expr {$x + 0.3}]

proc lane_x {pair net} {
    global lane_x0 lane_pitch lane_nets
    return [expr {$lane_x0($pair) + [lsearch -exact $lane_nets $net] * $lane_pitch}]
}

set y_row0 12.0
proc row_y {r} { global y_row0 row_pitch; return [expr {$y_row0 + $r * $row_pitch}] }
set y_last [row_y [expr {$rows - 1}]]
set i 0
foreach net $bus_order {
    set bus_y($net) [expr {$y_row0 - 1.2 - $i * $bus_pitch}]
    incr i
}
set strap_vg  [expr {$y_last + 1.0}]
set strap_vss [expr {$y_last + 1.6}]

for {set c 0} {$c < $columns} {incr c} {
    set cx $column_x($c)
    set left_spine [expr {$c % 2 == 0}]
    set pair [expr {$c / 2}]
    set x_spine [expr {$left_spine ? $spine_x($c) : $spine_x([expr {$c + 1}])}]
    set x_spine_strip [expr {$left_spine ? $cx - $strip_offset : $cx + $strip_offset}]
    set x_lane_strip  [expr {$left_spine ? $cx + $strip_offset : $cx - $strip_offset}]
    for {set r 0} {$r < $rows} {incr r} {
        set a [expr {$r - 1}]
        if {$r == 0 || $r == $rows - 1} {
            set element dummy
        } else {
            set element $slot($c,$a)
        }
        set cy [row_y $r]
        set ys [expr {$cy - 0.095}]
        lappend devices [list u_${c}_$r sg13_lv_nmos $unit_w $unit_l 1 [snap $cx] [snap $cy] $element]

        # nets of the spine strip and of the lane strip
        switch $element {
            mha     { set spine_net hm;  set lane_net vss }
            mhb     { set spine_net hm;  set lane_net dh }
            default { set spine_net vss; set lane_net [dict get $drain $element] }
        }

        # strips' Metal1 and Metal2 out to their least areas
        foreach xs [list $x_spine_strip $x_lane_strip] {
            rect metal1 [expr {$xs - 0.15}] [expr {$ys - 0.3}] [expr {$xs + 0.15}] [expr {$ys + 0.105}]
        }
        set toward [expr {$left_spine ? 1 : -1}]
        set xa [expr {$x_lane_strip - 0.1 * $toward}]
        set xb [expr {$x_lane_strip + 0.3 * $toward}]
        rect metal2 [expr {min($xa, $xb)}] [expr {$ys - 0.25}] [expr {max($xa, $xb)}] [expr {$ys + 0.25}]

        # spine strip onto the tap's Metal2, or the half unit's link over the spine
        if {$spine_net eq "vss"} {
            rect metal2 [expr {min($x_spine_strip, $x_spine) - 0.1}] [expr {$ys - 0.1}] \
                        [expr {max($x_spine_strip, $x_spine) + 0.1}] [expr {$ys + 0.1}]
        } elseif {$element eq "mha"} {
            set x_other [expr {$column_x([expr {$c + 1}]) - $strip_offset}]
            rect metal2 [expr {$x_spine_strip - 0.1}] [expr {$ys - 0.25}] [expr {$x_spine_strip + 0.3}] [expr {$ys + 0.25}]
            rect metal2 [expr {$x_other - 0.3}] [expr {$ys - 0.25}] [expr {$x_other + 0.1}] [expr {$ys + 0.25}]
            rect metal3 [expr {$x_spine_strip - 0.15}] [expr {$ys - 0.1}] [expr {$x_other + 0.15}] [expr {$ys + 0.1}]
            square via2 $x_spine_strip $ys 0.1
            square via2 $x_other $ys 0.1
        }

        # lane strip onto its lane: Metal1 from an L column, Metal3 from an R column
        set xl [lane_x $pair $lane_net]
        if {$left_spine} {
            rect metal1 [expr {$x_lane_strip - 0.1}] [expr {$ys - 0.1}] [expr {$xl + 0.15}] [expr {$ys + 0.1}]
            square metal1 $xl $ys 0.15
            square via1 $xl $ys 0.1
        } else {
            rect metal2 [expr {$x_lane_strip - 0.15}] [expr {$ys - 0.15}] [expr {$x_lane_strip + 0.15}] [expr {$ys + 0.15}]
            rect metal3 [expr {$xl - 0.15}] [expr {$ys - 0.1}] [expr {$x_lane_strip + 0.15}] [expr {$ys + 0.1}]
            square via2 $x_lane_strip $ys 0.1
            square via2 $xl $ys 0.1
        }

        # gate to the column's vg line, or a dummy's gate tied to its spine strip
        if {$element eq "dummy"} {
            set xe [expr {$left_spine ? $cx - $unit_half : $cx + $unit_half - 0.64}]
            rect metal1 $xe [expr {$cy - 0.2}] [expr {$xe + 0.64}] [expr {$cy + 0.355}]
        } else {
            rect metal1 [expr {$cx - 0.25}] [expr {$cy + 0.195}] [expr {$cx + 0.25}] [expr {$cy + 0.5}]
            square via1 $cx [expr {$cy + 0.3}] 0.1
        }
    }

    # the column's vg line, strapped at both ends
    rect metal2 [expr {$cx - 0.15}] [expr {$bus_y(vg) - 0.15}] [expr {$cx + 0.15}] [expr {$strap_vg + 0.15}]
    square via2 $cx $bus_y(vg) 0.1
    square via2 $cx $strap_vg 0.1
}

# spines: a substrate tap under a vss line, each row's source strips joined to it
for {set s 0} {$s <= $columns} {incr s 2} {
    set xt $spine_x($s)
    set y1 [expr {[row_y 0] - 0.6}]
    set y2 [expr {$y_last + 0.6}]
    rect psd    [expr {$xt - 0.15}] $y1 [expr {$xt + 0.15}] $y2
    rect metal1 [expr {$xt - 0.15}] $y1 [expr {$xt + 0.15}] $y2
    rect psc    [expr {$xt - 0.08}] [expr {$y1 + 0.3}] [expr {$xt + 0.08}] [expr {$y2 - 0.3}]
    rect metal2 [expr {$xt - 0.15}] [expr {$bus_y(vss) - 0.15}] [expr {$xt + 0.15}] [expr {$strap_vss + 0.15}]
    for {set r 0} {$r < $rows} {incr r} { square via1 $xt [expr {[row_y $r] - 0.095}] 0.1 }
    square via2 $xt $bus_y(vss) 0.1
    square via2 $xt $strap_vss 0.1
}

# lanes down to their buses
set y_lane_top [expr {$y_last - 0.095 + 0.15}]
for {set p 0} {$p < $columns / 2} {incr p} {
    foreach net $lane_nets {
        set xl [lane_x $p $net]
        rect metal2 [expr {$xl - 0.15}] [expr {$bus_y($net) - 0.15}] [expr {$xl + 0.15}] $y_lane_top
        square via2 $xl $bus_y($net) 0.1
    }
}

# top straps
rect metal3 [expr {$spine_x(0) - 0.15}] [expr {$strap_vg - 0.15}] [expr {$spine_x($columns) + 0.15}] [expr {$strap_vg + 0.15}]
rect metal3 [expr {$spine_x(0) - 0.15}] [expr {$strap_vss - 0.15}] [expr {$spine_x($columns) + 0.15}] [expr {$strap_vss + 0.15}]

# ---- periphery channel -----------------------------------------------------------------------

set elements {u0 u1 u2 u3 u4 u5 u6 b3 b2 b1 b0}
foreach e $elements {
    set k [string index $e 1]
    set kind [expr {[string index $e 0] eq "u" ? "u" : "b"}]
    set line($e)   [expr {$kind eq "u" ? "t$k" : "b$k"}]
    set gn($e)     gn$kind$k
    set gp($e)     gp$kind$k
}
set switch_w [dict create u0 0.96 u1 0.96 u2 0.96 u3 0.96 u4 0.96 u5 0.96 u6 0.96 \
                          b3 0.48 b2 0.24 b1 0.15 b0 0.15]

# op1 and on1 are the first stage's outputs, where every femtofarad costs bandwidth: their
# tracks lie next to the tiers, with vss between them, so that their straps stay short.
set track_nets {vdd ib vg}
foreach e $elements { lappend track_nets $line($e) $line($e)b $gn($e) $gp($e) }
lappend track_nets gnh gph cal calb kick kickb kh km ks kg gk
lappend track_nets dh db0 db1 db2 db3 du6 du5 du4 du3 du2 du1 du0 on1 vss op1
set channel_x [expr {$array_right + 2.0}]
set periphery_x [expr {$channel_x + 0.3 + [llength $track_nets] * $track_pitch + 0.6}]

# array buses right to their tracks
foreach net $bus_order {
    set xt [track_x $net]
    rect metal3 [expr {$spine_x(0) - 0.15}] [expr {$bus_y($net) - 0.15}] [expr {$xt + 0.15}] [expr {$bus_y($net) + 0.15}]
    square via3 $xt $bus_y($net) 0.1
    track_use $net $bus_y($net)
}

# ---- tap ring --------------------------------------------------------------------------------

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

# As in lim_chain.tcl: rows {w straps buses ?below?}, blocks {kind body units-of-row-0 ...};
# straps and buses run left to the channel. Returns the tier's right and top edges.
proc tier {x0 y0 rows blocks} {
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
                dict set strap_y $net [snap [expr {$y + 0.1 + $i * 0.45}]]
            } else {
                dict set strap_y $net [snap [expr {$y + $w * ($i + 0.5) / $count}]]
            }
            incr i
        }
        if {$below} { set y [expr {$y + 0.1 + ($count - 1) * 0.45 + 0.55}] }
        set bus_y [dict create]
        set i 0
        foreach net $bus_nets {
            if {$net ne "-"} { dict set bus_y $net [snap [expr {$y + $w + 0.55 + $i * 0.45}]] }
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
                set p  [strip_pitch $u]
                set cy [expr {$y_diff + $w / 2.0 + 0.095}]
                lappend devices [list [dict get $u name] [dict get $u type] $w [dict get $u l] $nf [snap $cx] [snap $cy] -]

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
                    dict set reach $r strap $net $xs
                    incr k
                }

                # gate bar, riser and via to the bus; a dog-bone finger's gate contact sits
                # higher than its width alone gives
                set top [expr {$y_diff + $w}]
                if {[dict get $u w] < 0.3 && $nf == 1} {
                    set contact [dict get {0.15 0.155 0.24 0.18} [dict get $u w]]
                    set top [expr {$cy + $contact - 0.14}]
                }
                set gx1 [expr {$cx - $nf * $p / 2.0 + 0.19 + 0.02}]
                set gx2 [expr {$cx + $nf * $p / 2.0 - 0.19 - 0.02}]
                rect metal1 $gx1 [expr {$top + 0.14}] $gx2 [expr {$top + 0.30}]
                set by [dict get $bus_y [dict get $u gate]]
                rect metal1 [expr {$cx - 0.15}] [expr {$top + 0.14}] [expr {$cx + 0.15}] [expr {$by + 0.15}]
                square via1 $cx $by 0.1
                dict set reach $r bus [dict get $u gate] $cx

                set xc [expr {$cx + $hw + $unit_gap}]
            }
            incr r
        }

        # tap ring, tied to the body's strap on its left side
        ring $kind $x $y0 $x_right $ring_top
        set r 0
        set tied 0
        foreach geometry $row_geometry {
            set strap_y [lindex $geometry 2]
            if {[dict exists $strap_y $body]} {
                set xv [expr {$x + $ring_width / 2.0}]
                set yv [dict get $strap_y $body]
                rect metal2 [expr {$xv - 0.4}] [expr {$yv - 0.1}] [expr {$xv + 0.4}] [expr {$yv + 0.1}]
                square via1 $xv $yv 0.1
                square via2 $xv $yv 0.1
                set reached $xv
                if {[dict exists $reach $r strap $body]} {
                    set reached [expr {max($xv, [dict get $reach $r strap $body])}]
                }
                dict set reach $r strap $body $reached
                set tied 1
                break
            }
            incr r
        }
        if {!$tied} { error "tier: no $body strap for a ring" }
        set x [expr {$x_right + $block_gap}]
    }

    # straps and buses run left to the tracks
    set r 0
    foreach geometry $row_geometry {
        lassign $geometry y_diff w strap_y bus_y below
        dict for {net y_strap} $strap_y {
            set xt [track_x $net]
            set xe [dict get $reach $r strap $net]
            rect metal3 [expr {$xt - 0.15}] [expr {$y_strap - 0.1}] [expr {$xe + 0.15}] [expr {$y_strap + 0.1}]
            square via3 $xt $y_strap 0.1
            track_use $net $y_strap
        }
        dict for {net y_bus} $bus_y {
            set xt [track_x $net]
            set xe [dict get $reach $r bus $net]
            rect metal2 [expr {$xt - 0.15}] [expr {$y_bus - 0.1}] [expr {$xe + 0.15}] [expr {$y_bus + 0.1}]
            rect metal3 [expr {$xt - 0.4}] [expr {$y_bus - 0.1}] [expr {$xt + 0.4}] [expr {$y_bus + 0.1}]
            square via2 $xt $y_bus 0.1
            square via3 $xt $y_bus 0.1
            track_use $net $y_bus
        }
        incr r
    }
    return [list $x $ring_top]
}

# ---- switches --------------------------------------------------------------------------------

# The unary elements' switches in two rows, one for on1 and one for op1, the binary and half-unit
# pairs in rows by width, so that the outputs' tracks span five rows. In a unary row the output's
# strap lies nearest the devices, above the drain strap that ends first; in the others the drain
# straps lie between on1's and op1's. The first row carries the vss strap for the ring.
set unary {u0 u1 u2 u3 u4 u5 u6}
set drains {}
set n_units {}
set p_units {}
set n_gates {}
set p_gates {}
foreach e $unary {
    set d [string map {u du} $e]
    lappend drains $d
    lappend n_units [unit MS${e}N sg13_lv_nmos 0.96 0.13 1 $gn($e) on1 $d]
    lappend p_units [unit MS${e}P sg13_lv_nmos 0.96 0.13 1 $gp($e) $d op1]
    lappend n_gates $gn($e)
    lappend p_gates $gp($e)
}
set drains [lreverse $drains]
set rows  [list [list 0.96 [concat vss $drains on1] $n_gates 1] [list 0.96 [concat $drains op1] $p_gates 1]]
set units [list $n_units $p_units]
foreach group {{b3} {b2} {b1 b0 h}} {
    set straps {}
    set buses {}
    set row_units {}
    foreach e $group {
        if {$e eq "h"} {
            set w 0.15; set d dh; set n gnh; set p gph
        } else {
            set w [dict get $switch_w $e]; set d [string map {b db} $e]; set n $gn($e); set p $gp($e)
        }
        lappend straps $d
        lappend buses $n $p
        lappend row_units [unit MS${e}N sg13_lv_nmos $w 0.13 1 $n on1 $d] \
                          [unit MS${e}P sg13_lv_nmos $w 0.13 1 $p $d op1]
    }
    lappend rows [list $w [concat on1 $straps op1] $buses 1]
    lappend units $row_units
}
set y_tier [expr {$y_row0 - 0.6}]
lassign [tier $periphery_x $y_tier $rows [list [concat [list n vss] $units]]] x_end y
set x_right_all $x_end

# ---- line drivers ----------------------------------------------------------------------------

# Complements of the code lines, kick and cal
set p_units {}
set n_units {}
set straps_b vdd
set buses {}
foreach e $elements {
    set t $line($e)
    lappend p_units [unit MP$e sg13_lv_pmos 0.3 0.13 1 $t vdd ${t}b]
    lappend n_units [unit MN$e sg13_lv_nmos 0.15 0.13 1 $t vss ${t}b]
    lappend straps_b ${t}b
    lappend buses $t
}
foreach {t tb} {kick kickb cal calb} {
    lappend p_units [unit MP$t sg13_lv_pmos 0.3 0.13 1 $t vdd $tb]
    lappend n_units [unit MN$t sg13_lv_nmos 0.15 0.13 1 $t vss $tb]
    lappend straps_b $tb
    lappend buses $t
}
lassign [tier $periphery_x [expr {$y + $tier_gap}] [list [list 0.3 $straps_b $buses 1]] \
    [list [list p vdd $p_units]]] x_end y
set x_right_all [expr {max($x_right_all, $x_end)}]
lassign [tier $periphery_x [expr {$y + $tier_gap}] \
    [list [list 0.15 [lreplace $straps_b 0 0 vss] $buses 1]] [list [list n vss $n_units]]] x_end y
set x_right_all [expr {max($x_right_all, $x_end)}]

# Switch gates swing between vc (ib) and vss: PMOS in a well at ib, one row for the on1 side
# and one for the op1 side
set p_rows {}
set n_rows {}
foreach side {n p} {
    set straps_p ib
    set straps_n vss
    set gates {}
    set pu {}
    set nu {}
    foreach e [concat $elements h] {
        if {$e eq "h"} {
            set g [expr {$side eq "n" ? "gnh" : "gph"}]
            set in [expr {$side eq "n" ? "cal" : "calb"}]
        } else {
            set g [expr {$side eq "n" ? $gn($e) : $gp($e)}]
            set in [expr {$side eq "n" ? "$line($e)b" : $line($e)}]
        }
        lappend straps_p $g
        lappend straps_n $g
        lappend gates $in
        lappend pu [unit MP$e$side sg13_lv_pmos 0.3 0.13 1 $in ib $g]
        lappend nu [unit MN$e$side sg13_lv_nmos 0.15 0.13 1 $in vss $g]
    }
    lappend p_rows [list 0.3 $straps_p $gates 1]
    lappend n_rows [list 0.15 $straps_n $gates 1]
    lappend p_blocks $pu
    lappend n_blocks $nu
}
lassign [tier $periphery_x [expr {$y + $tier_gap}] $p_rows [list [concat [list p ib] $p_blocks]]] x_end y
set x_right_all [expr {max($x_right_all, $x_end)}]
lassign [tier $periphery_x [expr {$y + $tier_gap}] $n_rows [list [concat [list n vss] $n_blocks]]] x_end y
set x_right_all [expr {max($x_right_all, $x_end)}]

# ---- reference cascode and kick --------------------------------------------------------------

# MKF and MKC as four devices of 32 fingers each, MKD as four of 8, two a row.
set rows [list \
    [list 1.83 {km ks} {kg}] [list 1.83 {km ks} {kg}] \
    [list 1.83 {kh km} {kg}] [list 1.83 {kh km} {kg}] \
    [list 1.83 {ib vg} {ib}] \
    [list 1.75 {vss ks} {gk}] [list 1.75 {vss ks} {gk}] \
    [list 1 {ks vg} {kick}] \
    [list 0.3 {vg gk vss ib kg} {kick kickb} 1]]
set units [list \
    [list [unit MKFa sg13_lv_nmos 1.83 0.13 32 kg ks km] [unit MKFb sg13_lv_nmos 1.83 0.13 32 kg ks km]] \
    [list [unit MKFc sg13_lv_nmos 1.83 0.13 32 kg ks km] [unit MKFd sg13_lv_nmos 1.83 0.13 32 kg ks km]] \
    [list [unit MKCa sg13_lv_nmos 1.83 0.13 32 kg kh km] [unit MKCb sg13_lv_nmos 1.83 0.13 32 kg kh km]] \
    [list [unit MKCc sg13_lv_nmos 1.83 0.13 32 kg kh km] [unit MKCd sg13_lv_nmos 1.83 0.13 32 kg kh km]] \
    [list [unit MRC sg13_lv_nmos 1.83 0.13 16 ib vg ib]] \
    [list [unit MKDa sg13_lv_nmos 1.75 3 8 gk vss ks] [unit MKDb sg13_lv_nmos 1.75 3 8 gk vss ks]] \
    [list [unit MKDc sg13_lv_nmos 1.75 3 8 gk vss ks] [unit MKDd sg13_lv_nmos 1.75 3 8 gk vss ks]] \
    [list [unit MKS sg13_lv_nmos 1 0.13 1 kick vg ks]] \
    [list [unit MKG sg13_lv_nmos 0.3 0.13 1 kick vg gk] [unit MKH sg13_lv_nmos 0.3 0.13 1 kickb gk vss] \
          [unit MKJ sg13_lv_nmos 0.3 0.13 1 kick ib kg] [unit MKK sg13_lv_nmos 0.3 0.13 1 kickb kg vss]]]
lassign [tier $periphery_x [expr {$y + $tier_gap}] $rows [list [concat [list n vss] $units]]] x_end y
set x_right_all [expr {max($x_right_all, $x_end)}]

lassign [tier $periphery_x [expr {$y + $tier_gap}] \
    [list [list 4 {vdd kh} {kickb}] [list 0.3 {ib kg} {kickb} 1]] \
    [list [list p vdd [list [unit MKL sg13_lv_pmos 4 1 8 kickb vdd kh]] \
                      [list [unit MKP sg13_lv_pmos 0.3 0.13 1 kickb ib kg]]]]] x_end y
set x_right_all [expr {max($x_right_all, $x_end)}]
set y_top [expr {max($y, $strap_vss + 0.5)}]

# ---- tracks ----------------------------------------------------------------------------------

foreach net $track_nets {
    if {![dict exists $track_span $net]} { error "track $net has no connection" }
    set ys [lsort -real [dict get $track_span $net]]
    set xt [track_x $net]
    set track_bottom($net) [expr {[lindex $ys 0] - 0.15}]
    set track_top [expr {max([lindex $ys end] + 0.15, $track_bottom($net) + 0.8)}]
    rect metal4 [expr {$xt - 0.1}] $track_bottom($net) [expr {$xt + 0.1}] $track_top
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

cellname create trim_dac
load trim_dac
foreach device $devices {
    lassign $device name type w l nf cx cy
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    select cell [getcell [dict get $made "$type $w $l $nf"] child 0 0]
    identify $name
}
select clear

# Metals before diffusions and contacts, so that each contact keeps its own layers.
foreach layer {nwell metal1 metal2 metal3 metal4 psd nsd psc nsc via1 via2 via3} {
    if {![dict exists $shapes $layer]} { continue }
    foreach box [dict get $shapes $layer] {
        lassign $box x1 y1 x2 y2
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }
}

# ---- ports, in the order of the trim_dac subcircuit ------------------------------------------

proc port_label {name index layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    if {$index > 0} {
        select area label
        port make $index
    }
    select clear
}

proc track_pin {name index net} {
    global track_bottom
    set xt [track_x $net]
    set y $track_bottom($net)
    port_label $name $index metal4 [expr {$xt - 0.1}] $y [expr {$xt + 0.1}] [expr {$y + 0.2}]
}
set index 0
foreach net {vdd vss op1 on1 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 cal kick ib} {
    track_pin $net [incr index] $net
}

# The units' gate node keeps its name in the extracted netlist for the whole-circuit benches.
track_pin vg 0 vg

# ---- write -----------------------------------------------------------------------------------

file mkdir build/mag/trim_dac
cd build/mag/trim_dac
writeall force
puts [format "trim_dac: %.2f um x %.2f um" [expr {$x_right_all - $spine_x(0) + 0.15}] \
                                          [expr {$y_top - $bus_y(vss) + 0.15}]]
quit -noprompt
