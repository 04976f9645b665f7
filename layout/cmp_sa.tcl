# ==============================================================================================
# cmp_sa.tcl  StrongARM comparator and its filter in batch Magic
# ==============================================================================================
# Run from the project root; writes build/mag/cmp_sa/cmp_sa.mag and its device cells beside it.
#
# The comparator's core is mirrored about x = 0: the input pair as fingers ABBA, the latch and
# the reset switches left and right of the axis, the filter's resistors and capacitors below it
# in mirrored pairs, the delay line beside them. The logic stands above the core. Every net has its
# own Metal4 track; Metal3 straps join the source and drain strips of a row to the tracks and
# Metal2 buses carry the gates, as in lim_chain.

# ---- grid and helpers ------------------------------------------------------------------------

set track_pitch 0.8
set unit_gap    0.5
set ring_margin 0.6
set ring_width  0.3
set block_gap   1.5
set tier_gap    1.5

set shapes     [dict create]
set devices    {}
set resistors  {}
set capacitors {}
set track_span [dict create]

proc snap {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    global shapes
    dict lappend shapes $layer [list [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] \
                                           [expr {$x + $half}] [expr {$y + $half}] }

# ---- tracks ----------------------------------------------------------------------------------

# The core's nets mirror about the axis (x1 and x2, o1 and o2, fp and fn, sp and sn); tail lies
# on it. fp and fn run from the capacitors to the pair between the supplies and o1, o2, and no
# clock runs beside them: clkb beside fp once kicked it by 6.8 fF, a 16 mV offset across the
# filter's 0.5 pF. o1b and o2b stand outside sp and sn, 1.6 um from them, so that neither
# crosses the core to reach the logic. The logic's tracks run over the logic's right half; clkb
# and dl run beside the delay line, away from the filter.
set track_x [dict create \
    tail  0.0 \
    x1   -0.8   x2   0.8 \
    o1   -1.6   o2   1.6 \
    fp   -2.4   fn   2.4 \
    vdd  -3.2   vss  3.2 \
    sp   -4.0   sn   4.0 \
    o1b  -5.6   o2b  5.6 ]
set x_logic_tracks 8.0
set k 0

# The places of o1b and o2b stay empty, so that the other tracks keep theirs.
foreach net {clk cal calb q qb - - eq clkdb dlb ip in} {
    if {$net ne "-"} { dict set track_x $net [expr {$x_logic_tracks + $k * $track_pitch}] }
    incr k
}
dict set track_x clkb 19.6
dict set track_x dl   34.0

proc track_use {net y} {
    global track_span
    dict lappend track_span $net $y
}

proc track_of {net} {
    global track_x
    if {![dict exists $track_x $net]} { return "" }
    return [dict get $track_x $net]
}

# ---- device units ----------------------------------------------------------------------------

# A device cell: strips k = 0..nf alternate between nets even and odd; w is per finger.
proc unit {name type w l nf gate even odd} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} { lappend nets [expr {$k % 2 ? $odd : $even}] }
    return [dict create name $name type $type w $w l $l nf $nf gate $gate nets $nets]
}

proc half_width {u} {
    return [expr {[dict get $u nf] * ([dict get $u l] + 0.38) / 2.0 + 0.15}]
}

proc row_width {units} {
    global unit_gap
    set width [expr {-$unit_gap}]
    foreach u $units { set width [expr {$width + 2 * [half_width $u] + $unit_gap}] }
    return $width
}

proc block_width {block} {
    global ring_width ring_margin
    set width 0
    foreach row [lrange $block 2 end] {
        set width [expr {max($width, [row_width $row])}]
    }
    return [expr {$width + 2 * ($ring_width + $ring_margin)}]
}

# Nets of a row's strips and gates, in order of first use.
proc row_nets {units key} {
    set nets {}
    foreach u $units {
        set list [expr {$key eq "gate" ? [list [dict get $u gate]] : [dict get $u nets]}]
        foreach net $list {
            if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
        }
    }
    return $nets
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

# A Metal3 strap (or a wire of another layer) through the points xs, at least 0.8 um long for
# the layer's least area.
proc strap {xs y {layer metal3}} {
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.15}]
    set x2 [expr {[lindex $xs end] + 0.15}]
    set short [expr {0.8 - ($x2 - $x1)}]
    if {$short > 0} {
        set x1 [expr {$x1 - $short / 2.0}]
        set x2 [expr {$x2 + $short / 2.0}]
    }
    rect $layer $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# The core's mirrored pairs of nets, and the nets whose wires in the core's rows reach as far
# left of the axis as right of it, so that their edges kick both sides alike.
set mirror    [dict create x1 x2 x2 x1 o1 o2 o2 o1 fp fn fn fp]
set symmetric {}
set twisted   {}

# A twisted pair's two buses swap levels at the axis, so that each net lies on the lower level
# on one side and on the upper one on the other. The net that is lower on the left jogs up on
# Metal2 at the axis; its partner jumps across on Metal3 between vias at +-twist_x.
set twist_x 0.5

proc twist_partner {bus_y net} {
    global twisted mirror
    if {[lsearch -exact $twisted $net] < 0} { return "" }
    set partner [dict get $mirror $net]
    if {![dict exists $bus_y $partner]} { return "" }
    if {[dict get $bus_y $partner] == [dict get $bus_y $net]} { return "" }
    return $partner
}

proc bus_level {bus_y net x} {
    set partner [twist_partner $bus_y $net]
    if {$partner ne "" && $x > 0} { return [dict get $bus_y $partner] }
    return [dict get $bus_y $net]
}

proc twisted_bus {span ya yb} {
    global twist_x
    lassign $span a b
    set e [expr {max(abs($a), abs($b)) + 0.15}]
    set c $twist_x
    if {$ya < $yb} {
        rect metal2 [expr {-$e}] [expr {$ya - 0.1}] 0.1 [expr {$ya + 0.1}]
        rect metal2 -0.1 [expr {$ya - 0.1}] 0.1 [expr {$yb + 0.1}]
        rect metal2 -0.1 [expr {$yb - 0.1}] $e [expr {$yb + 0.1}]
    } else {
        rect metal2 [expr {-$e}] [expr {$ya - 0.1}] [expr {0.15 - $c}] [expr {$ya + 0.1}]
        square via2 [expr {-$c}] $ya 0.1
        rect metal3 [expr {-$c - 0.15}] [expr {$ya - 0.1}] [expr {$c + 0.15}] [expr {$ya + 0.1}]
        rect metal3 [expr {$c - 0.15}] [expr {$yb - 0.15}] [expr {$c + 0.15}] [expr {$ya + 0.1}]
        square via2 $c $yb 0.1
        rect metal2 [expr {$c - 0.15}] [expr {$yb - 0.1}] $e [expr {$yb + 0.1}]
    }
}

# Spans {left right} of a row's straps or buses (kind strap or bus), each through its points and
# its track. A net whose mirror is in the row spans the union of its own span and the mirror of
# its partner's; two such nets on one level must stay on their own sides of the axis.
proc mirrored_spans {reach r kind levels} {
    global mirror symmetric
    set spans [dict create]
    dict for {net y} $levels {
        set xs [dict get $reach $r,$kind,$net]
        set xt [track_of $net]
        if {$xt eq "" && [llength $xs] < 2} { error "tier: $kind $net has one point and no track" }
        if {$xt ne ""} { lappend xs $xt }
        set xs [lsort -real $xs]
        dict set spans $net [list [lindex $xs 0] [lindex $xs end]]
    }
    set result $spans
    dict for {net y} $levels {
        if {[lsearch -exact $symmetric $net] >= 0} {
            lassign [dict get $spans $net] a b
            dict set result $net [list [expr {min($a, -$b)}] [expr {max($b, -$a)}]]
        }
        if {![dict exists $mirror $net]} { continue }
        set partner [dict get $mirror $net]
        if {![dict exists $spans $partner]} { continue }
        lassign [dict get $spans $net] a b
        lassign [dict get $spans $partner] c d
        set left  [expr {min($a, -$d)}]
        set right [expr {max($b, -$c)}]
        dict set result $net [list $left $right]
        if {[dict get $levels $partner] == $y && $left < 0 && $right > 0} {
            error "tier: $net and $partner share a level and cross the axis"
        }
    }
    return $result
}

# ---- tier ------------------------------------------------------------------------------------

# rows: {straps buses below} each, an empty list taking the nets in order of use; blocks:
# {kind body units-of-row-0 units-of-row-1 ...} each. A row's height follows its widest unit;
# units are centred in their block, so that a mirrored row stays mirrored about the block's
# centre. Narrow rows (below = 1) have their straps under the diffusion, each strip reaching its
# own on a Metal2 riser. Returns the tier's right and top edges.
proc tier {x0 y0 rows blocks} {
    global unit_gap ring_margin ring_width block_gap devices

    # rows: nets, widths, strap and bus heights
    set y [expr {$y0 + $ring_width + $ring_margin}]
    set row_geometry {}
    set r 0
    foreach row $rows {
        lassign $row strap_nets bus_nets below
        set units {}
        foreach block $blocks { set units [concat $units [lindex $block [expr {$r + 2}]]] }
        if {$strap_nets eq ""} { set strap_nets [row_nets $units nets] }
        if {$bus_nets eq ""}   { set bus_nets [row_nets $units gate] }
        set w 0
        foreach u $units { set w [expr {max($w, [dict get $u w])}] }

        set strap_y [dict create]
        set count [llength $strap_nets]
        set i 0
        foreach level $strap_nets {
            foreach net [split $level |] {
                if {$below} {
                    dict set strap_y $net [expr {$y + 0.1 + $i * 0.45}]
                } else {
                    dict set strap_y $net [expr {$y + $w * ($i + 0.5) / $count}]
                }
            }
            incr i
        }
        if {$below} { set y [expr {$y + 0.1 + ($count - 1) * 0.45 + 0.55}] }
        set bus_y [dict create]
        set i 0
        foreach level $bus_nets {
            foreach net [split $level |] { dict set bus_y $net [expr {$y + $w + 0.55 + $i * 0.45}] }
            incr i
        }
        set top [expr {$y + $w + 0.55 + ([llength $bus_nets] - 1) * 0.45 + 0.1}]
        lappend row_geometry [list $y $w $strap_y $bus_y $below]
        set y [expr {$top + $ring_margin}]
        incr r
    }
    set ring_top [expr {$y + $ring_width}]

    # blocks left to right
    set reach [dict create]
    set x $x0
    foreach block $blocks {
        set kind [lindex $block 0]
        set body [lindex $block 1]
        set width [expr {[block_width $block] - 2 * ($ring_width + $ring_margin)}]
        set x_units [expr {$x + $ring_width + $ring_margin}]
        set x_right [expr {$x_units + $width + $ring_margin + $ring_width}]

        set r 0
        foreach units [lrange $block 2 end] {
            lassign [lindex $row_geometry $r] y_diff w_row strap_y bus_y below
            set xc [expr {$x_units + ($width - [row_width $units]) / 2.0}]
            foreach u $units {
                set hw [half_width $u]
                set cx [expr {$xc + $hw}]
                set nf [dict get $u nf]
                set l  [dict get $u l]
                set w  [dict get $u w]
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
                    dict lappend reach $r,strap,$net $xs
                    incr k
                }

                # gate bar, riser and via to the bus
                set top [expr {$y_diff + $w}]
                set gx1 [expr {$cx - $nf * $p / 2.0 + 0.19 + 0.02}]
                set gx2 [expr {$cx + $nf * $p / 2.0 - 0.19 - 0.02}]
                rect metal1 $gx1 [expr {$top + 0.14}] $gx2 [expr {$top + 0.30}]
                set by [bus_level $bus_y [dict get $u gate] $cx]
                rect metal1 [expr {$cx - 0.15}] [expr {$top + 0.14}] [expr {$cx + 0.15}] [expr {$by + 0.15}]
                square via1 $cx $by 0.1
                dict lappend reach $r,bus,[dict get $u gate] $cx

                set xc [expr {$cx + $hw + $unit_gap}]
            }
            incr r
        }

        # tap ring, tied to the body's strap on its left side
        ring $kind $x $y0 $x_right $ring_top
        set r 0
        set tied 0
        foreach units [lrange $block 2 end] {
            set strap_y [lindex $row_geometry $r 2]
            if {[dict exists $strap_y $body]} {
                set xv [expr {$x + $ring_width / 2.0}]
                set yv [dict get $strap_y $body]
                rect metal2 [expr {$xv - 0.4}] [expr {$yv - 0.1}] [expr {$xv + 0.4}] [expr {$yv + 0.1}]
                square via1 $xv $yv 0.1
                square via2 $xv $yv 0.1
                dict lappend reach $r,strap,$body $xv
                set tied 1
                break
            }
            incr r
        }
        if {!$tied} { error "tier: no $body strap to tie the ring at $x" }
        set x [expr {$x_right + $block_gap}]
    }

    # straps and buses from their strips and gates to their tracks; a mirrored pair's two
    # straps or buses in one row span the same length, mirrored about the axis
    set r 0
    foreach geometry $row_geometry {
        lassign $geometry y_diff w strap_y bus_y below
        set spans [mirrored_spans $reach $r strap $strap_y]
        dict for {net y_strap} $strap_y {
            set xt [track_of $net]
            strap [dict get $spans $net] $y_strap
            if {$xt ne ""} {
                square via3 $xt $y_strap 0.1
                track_use $net $y_strap
            }
        }
        set spans [mirrored_spans $reach $r bus $bus_y]
        dict for {net y_bus} $bus_y {
            set xt [track_of $net]
            set partner [twist_partner $bus_y $net]
            if {$partner eq ""} {
                strap [dict get $spans $net] $y_bus metal2
            } else {
                twisted_bus [dict get $spans $net] $y_bus [dict get $bus_y $partner]
                if {$xt ne ""} { set y_bus [bus_level $bus_y $net $xt] }
            }
            if {$xt ne ""} {
                rect metal3 [expr {$xt - 0.4}] [expr {$y_bus - 0.1}] [expr {$xt + 0.4}] [expr {$y_bus + 0.1}]
                square via2 $xt $y_bus 0.1
                square via3 $xt $y_bus 0.1
                track_use $net $y_bus
            }
        }
        incr r
    }
    return [list $x $ring_top]
}

# ---- resistors -------------------------------------------------------------------------------

# rppd of ten vertical bars of 38.3 um in series (b = 9 in the schematic), folded at alternate
# ends on Metal2. Bar 0 lies at x0 and bar k at x0 + k * step; both ends of the series sit at the
# bottom (at = -1) or the top (at = 1), on nets first (bar 0) and last (bar 9).
set bar_w     0.5
set bar_l     38.3
set bar_pitch 1.4
set bar_count 10
set bar_head  [expr {$bar_l / 2.0 + 0.28}]

proc resistor {name x0 step yc at first last} {
    global bar_w bar_l bar_count bar_head resistors
    for {set k 0} {$k < $bar_count} {incr k} {
        set xb($k) [expr {$x0 + $k * $step}]
        lappend resistors [list ${name}_$k $bar_w $bar_l [snap $xb($k)] [snap $yc]]
    }
    set y_end  [expr {$yc + $at * $bar_head}]
    set y_fold [expr {$yc - $at * $bar_head}]
    for {set k 0} {$k < $bar_count - 1} {incr k} {
        set yf [expr {$k % 2 ? $y_end : $y_fold}]
        set xa [expr {min($xb($k), $xb([expr {$k + 1}]))}]
        set xz [expr {max($xb($k), $xb([expr {$k + 1}]))}]
        rect metal2 [expr {$xa - 0.15}] [expr {$yf - 0.15}] [expr {$xz + 0.15}] [expr {$yf + 0.15}]
    }

    # ends onto their tracks
    foreach {net xe} [list $first $xb(0) $last $xb([expr {$bar_count - 1}])] {
        set xt [track_of $net]
        rect metal3 [expr {min($xt, $xe) - 0.15}] [expr {$y_end - 0.1}] \
                    [expr {max($xt, $xe) + 0.15}] [expr {$y_end + 0.1}]
        rect metal2 [expr {$xe - 0.3}] [expr {$y_end - 0.15}] [expr {$xe + 0.3}] [expr {$y_end + 0.15}]
        square via2 $xe $y_end 0.1
        square via3 $xt $y_end 0.1
        track_use $net $y_end
    }
}

# ---- capacitors ------------------------------------------------------------------------------

# A MIM of side a centred on (cx, cy); its Metal5 plate is 0.6 um larger on each side. The top
# plate leaves on TopMetal1 down to a TopVia1 pad below the plate, and Metal5 from the pad to the
# top net's track. The bottom plate leaves on a Metal5 tab at x_tab, whose Metal4 stub runs down
# to a Metal3 strap at y_strap and along it to the bottom net's track.
proc capacitor {name side cx cy top bottom x_tab y_strap} {
    global capacitors
    lappend capacitors [list $name $side [snap $cx] [snap $cy]]
    set plate [expr {$side / 2.0 + 0.6}]
    set y_low [expr {$cy - $plate}]

    # top plate
    set y_pad [expr {$y_low - 2.5}]
    rect metal6 [expr {$cx - 1.0}] [expr {$y_pad - 1.0}] [expr {$cx + 1.0}] [expr {$cy - $side / 2.0 + 1.0}]
    rect metal6 [expr {$cx - 1.0}] [expr {$y_pad - 1.0}] [expr {$cx + 1.0}] [expr {$y_pad + 1.0}]
    rect metal5 [expr {$cx - 0.5}] [expr {$y_pad - 0.5}] [expr {$cx + 0.5}] [expr {$y_pad + 0.5}]
    square via5 $cx $y_pad 0.31
    set xt [track_of $top]
    rect metal5 [expr {min($xt, $cx) - 0.3}] [expr {$y_pad - 0.3}] [expr {max($xt, $cx) + 0.3}] [expr {$y_pad + 0.3}]
    square via4 $xt $y_pad 0.1
    track_use $top $y_pad

    # bottom plate
    rect metal5 [expr {$x_tab - 0.3}] [expr {$y_low - 1.0}] [expr {$x_tab + 0.3}] [expr {$y_low + 0.1}]
    square via4 $x_tab [expr {$y_low - 0.7}] 0.1
    rect metal4 [expr {$x_tab - 0.15}] [expr {$y_strap - 0.15}] [expr {$x_tab + 0.15}] [expr {$y_low - 0.55}]
    square via3 $x_tab $y_strap 0.1
    set xt [track_of $bottom]
    rect metal3 [expr {min($xt, $x_tab) - 0.15}] [expr {$y_strap - 0.1}] \
                [expr {max($xt, $x_tab) + 0.15}] [expr {$y_strap + 0.1}]
    square via3 $xt $y_strap 0.1
    track_use $bottom $y_strap
}

# ---- filter and delay line -------------------------------------------------------------------

# CF1 (top fp) left of the axis and CF2 (top fn) right of it, so that each top plate reaches its
# own side's track and each bottom plate crosses to the other side's on Metal3. RFP left and RFN
# right, their ends at the top, fp and fn on the bars next to the axis. The delay line's RDL and
# CDL stand right of them, 6 um away, so that its clock edges couple to neither.
set cap_side 12.9
set cap_x    7.5
set cap_y    [expr {$cap_side / 2.0 + 0.6}]
capacitor CF1 $cap_side [expr {-$cap_x}] $cap_y fp fn -1.0 -4.5
capacitor CF2 $cap_side $cap_x $cap_y fn fp 1.0 -5.3
set delay_side 11.1
capacitor CDL $delay_side 27.5 [expr {$delay_side / 2.0 + 0.6}] dl vss 22.5 -6.1

set y_bars [expr {2 * $cap_y + 2.0 + $bar_head + 0.6}]
resistor RFP -1.2 [expr {-$bar_pitch}] $y_bars 1 fp sp
resistor RFN  1.2 $bar_pitch $y_bars 1 fn sn
resistor RDL 20.6 $bar_pitch $y_bars -1 clkb dl
set y_tiers [expr {$y_bars + $bar_head + 1.5}]

# ---- core ------------------------------------------------------------------------------------

# NMOS: the reset switches x1, o1 | o2, x2 below the latch's n pair, between the filter's
# pull-downs, with the equaliser on the axis so that fp and fn end in the core. The output
# inverters stand at the ends, so that o1 and o2 end in the core too, away from the logic's
# clocks.
set reset_row [list [unit MI1N sg13_lv_nmos 0.3 0.13 1 o1   o1b vss] \
                    [unit MPDP sg13_lv_nmos 0.3 0.13 1 calb fp vss] \
                    [unit MR1  sg13_lv_nmos 0.3 0.13 1 clkb x1 vss] \
                    [unit MR3  sg13_lv_nmos 0.3 0.13 1 clkb o1 vss] \
                    [unit MEQ  sg13_lv_nmos 2   0.13 1 eq   fp fn] \
                    [unit MR4  sg13_lv_nmos 0.3 0.13 1 clkb vss o2] \
                    [unit MR2  sg13_lv_nmos 0.3 0.13 1 clkb vss x2] \
                    [unit MPDN sg13_lv_nmos 0.3 0.13 1 calb vss fn] \
                    [unit MI2N sg13_lv_nmos 0.3 0.13 1 o2   vss o2b]]
set latch_n_row [list [unit M5 sg13_lv_nmos 2 1 1 o2 vss o1] \
                      [unit M6 sg13_lv_nmos 2 1 1 o1 o2 vss]]
set core_n [list n vss $reset_row $latch_n_row]
set x_core_n [expr {-[block_width $core_n] / 2.0}]
set symmetric {clkb calb eq vdd vss}
set twisted   {o1 o2}
dict set mirror o1b o2b
dict set mirror o2b o1b
lassign [tier $x_core_n $y_tiers \
    [list [list {o1b|o2b vss fp|fn o1|o2 x1|x2} {o1|o2 calb clkb eq} 1] \
          [list {vss o1|o2} {o1 o2} 0]] \
    [list $core_n]] x_end y_core

# PMOS: the pair as single 1 um fingers, ABBA over BAAB (centroids on the axis), each row's
# drain straps in the other row's order, so that x1 and x2 see one environment; the
# latch's p pair above it and the tail, two fingers about the axis, on top between the output
# inverters.
set pair_row_a [list [unit M1a sg13_lv_pmos 1 0.5 1 fp x1 tail] \
                     [unit M2a sg13_lv_pmos 1 0.5 1 fn tail x2] \
                     [unit M2b sg13_lv_pmos 1 0.5 1 fn x2 tail] \
                     [unit M1b sg13_lv_pmos 1 0.5 1 fp tail x1]]
set pair_row_b [list [unit M2c sg13_lv_pmos 1 0.5 1 fn x2 tail] \
                     [unit M1c sg13_lv_pmos 1 0.5 1 fp tail x1] \
                     [unit M1d sg13_lv_pmos 1 0.5 1 fp x1 tail] \
                     [unit M2d sg13_lv_pmos 1 0.5 1 fn tail x2]]
set latch_p_row [list [unit M3 sg13_lv_pmos 2 0.5 1 o2 x1 o1] \
                      [unit M4 sg13_lv_pmos 2 0.5 1 o1 o2 x2]]
set tail_row [list [unit MI1P sg13_lv_pmos 0.5 0.13 1 o1   o1b vdd] \
                   [unit MT   sg13_lv_pmos 0.5 0.13 2 clkb vdd tail] \
                   [unit MI2P sg13_lv_pmos 0.5 0.13 1 o2   vdd o2b]]
set core_p [list p vdd $pair_row_a $pair_row_b $latch_p_row $tail_row]
set x_core_p [expr {-[block_width $core_p] / 2.0}]
lassign [tier $x_core_p [expr {$y_core + $tier_gap}] \
    [list [list {tail x1 x2} {fp fn} 1] [list {tail x2 x1} {fn fp} 1] \
          [list {x1|x2 o1|o2} {o2 o1} 0] [list {o1b|o2b vdd tail} {o1|o2 clkb} 1]] \
    [list $core_p]] x_end y_core
set symmetric {}
set twisted   {}
dict unset mirror o1b
dict unset mirror o2b

# ---- logic -----------------------------------------------------------------------------------

set x_logic -6.0

# NMOS: small switches and gates in one row, the NAND latch and the series switches in the next
set logic_n_small [list \
    [unit MCN  sg13_lv_nmos 0.5 0.13 1 clk   vss  clkb] \
    [unit MCIN sg13_lv_nmos 0.3 0.13 1 cal   vss  calb] \
    [unit MEB  sg13_lv_nmos 0.3 0.13 1 calb  vss  eq] \
    [unit MEA1 sg13_lv_nmos 0.3 0.13 1 o1b   eq   ne] \
    [unit MEA2 sg13_lv_nmos 0.3 0.13 1 o2b   ne   nh] \
    [unit MEC1 sg13_lv_nmos 0.3 0.13 1 clkdb nh   vss] \
    [unit MEC2 sg13_lv_nmos 0.3 0.13 1 clk   vss  nh] \
    [unit MD1N sg13_lv_nmos 0.3 0.5  1 dl    vss  dlb] \
    [unit MD2N sg13_lv_nmos 0.3 0.13 1 dlb   vss  clkdb]]
set logic_n_wide [list \
    [unit MAN1 sg13_lv_nmos 1 0.13 1 o2b q  na] \
    [unit MAN2 sg13_lv_nmos 1 0.13 1 qb  na vss] \
    [unit MBN2 sg13_lv_nmos 1 0.13 1 q   vss nb] \
    [unit MBN1 sg13_lv_nmos 1 0.13 1 o1b nb qb] \
    [unit MSPN sg13_lv_nmos 1 0.13 1 cal ip sp] \
    [unit MSNN sg13_lv_nmos 1 0.13 1 cal sn in]]
set logic_n [list n vss $logic_n_small $logic_n_wide]
lassign [tier $x_logic [expr {$y_core + $tier_gap}] [list [list {} {} 1] [list {} {} 1]] \
    [list $logic_n]] x_end y_logic

# PMOS: inverters and the equaliser's pull-up in one row, the NAND latch and the series switches
# in the next
set logic_p_small [list \
    [unit MCIP sg13_lv_pmos 0.5 0.13 1 cal   vdd  calb] \
    [unit MEP1 sg13_lv_pmos 0.5 0.13 1 calb  vdd  pe] \
    [unit MEP2 sg13_lv_pmos 0.5 0.13 1 o1b   pe   eq] \
    [unit MEP3 sg13_lv_pmos 0.5 0.13 1 o2b   eq   pe] \
    [unit MEH1 sg13_lv_pmos 0.5 0.13 1 clk   pe   ph] \
    [unit MEH2 sg13_lv_pmos 0.5 0.13 1 clkdb ph   eq] \
    [unit MD1P sg13_lv_pmos 0.5 0.5  1 dl    vdd  dlb] \
    [unit MD2P sg13_lv_pmos 0.5 0.13 1 dlb   vdd  clkdb]]
set logic_p_wide [list \
    [unit MCP  sg13_lv_pmos 1 0.13 1 clk  vdd clkb] \
    [unit MAP1 sg13_lv_pmos 1 0.13 1 o2b  vdd q] \
    [unit MAP2 sg13_lv_pmos 1 0.13 1 qb   q   vdd] \
    [unit MBP2 sg13_lv_pmos 1 0.13 1 q    vdd qb] \
    [unit MBP1 sg13_lv_pmos 1 0.13 1 o1b  qb  vdd] \
    [unit MSPP sg13_lv_pmos 1 0.13 1 calb ip  sp] \
    [unit MSNP sg13_lv_pmos 1 0.13 1 calb sn  in]]
set logic_p [list p vdd $logic_p_small $logic_p_wide]
lassign [tier $x_logic [expr {$y_logic + $tier_gap}] [list [list {} {} 1] [list {} {} 1]] \
    [list $logic_p]] x_end y_logic

# ---- tracks ----------------------------------------------------------------------------------

# vdd runs down beside fp as far as vss runs beside fn, so that both see one shield.
track_use vdd [lindex [lsort -real [dict get $track_span vss]] 0]

# The tracks of a mirrored pair run over the same height.
foreach {net partner} {fp fn x1 x2 o1 o2 o1b o2b} {
    set ys [concat [dict get $track_span $net] [dict get $track_span $partner]]
    dict set track_span $net $ys
    dict set track_span $partner $ys
}
dict for {net ys} $track_span {
    set ys [lsort -real $ys]
    set xt [track_of $net]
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
foreach capacitor $capacitors {
    lassign $capacitor name side
    if {![dict exists $made "cap $side"]} {
        dict set made "cap $side" [magic::gencell_makecell sg13g2::cap_cmim w $side l $side guard 0]
    }
}

cellname create cmp_sa
load cmp_sa
foreach device $devices {
    lassign $device name type w l nf cx cy
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    select cell [getcell [dict get $made "$type $w $l $nf"] child 0 0]
    identify $name
}
foreach capacitor $capacitors {
    lassign $capacitor name side cx cy
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    select cell [getcell [dict get $made "cap $side"] child 0 0]
    identify $name
}

# Resistor bars: the generated bar goes out to GDS for its EXTBlock marker and comes back
# read-only, so that the marker stays in the GDS written from cmp_sa.
set generated [magic::gencell_makecell sg13g2::rppd w $bar_w l $bar_l m 1 nx 1 guard 0 bar 0]
file mkdir build/mag/cmp_sa
load $generated
gds write build/mag/cmp_sa/rppd_generated.gds
exec $::env(PYTHON_EXE) layout/rppd_extblock.py build/mag/cmp_sa/rppd_generated.gds \
    build/mag/cmp_sa/cmp_sa_rppd_bar.gds cmp_sa_rppd_bar
gds readonly true
gds read [file normalize build/mag/cmp_sa/cmp_sa_rppd_bar.gds]
load cmp_sa
foreach resistor $resistors {
    lassign $resistor name w l cx cy
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    select cell [getcell cmp_sa_rppd_bar child 0 0]
    identify $name
}
select clear

# Metals before diffusions and contacts, so that each contact keeps its own layers.
foreach layer {nwell metal1 metal2 metal3 metal4 metal5 metal6 psd nsd psc nsc \
               via1 via2 via3 via4 via5} {
    if {![dict exists $shapes $layer]} { continue }
    foreach box [dict get $shapes $layer] {
        lassign $box x1 y1 x2 y2
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }
}

# ---- ports, in the order of the cmp_sa subcircuit, and the nets the benches read ------------

proc track_label {name index} {
    global track_bottom
    set xt [track_of $name]
    set y $track_bottom($name)
    box values [snap [expr {$xt - 0.1}]]um [snap $y]um [snap [expr {$xt + 0.1}]]um [snap [expr {$y + 0.2}]]um
    label $name c metal4
    if {$index > 0} {
        select area label
        port make $index
    }
    select clear
}

set k 0
foreach port {vdd vss ip in clk cal q} { track_label $port [incr k] }
foreach net {fp fn eq} { track_label $net 0 }

# ---- write -----------------------------------------------------------------------------------

cd build/mag/cmp_sa
writeall force
select top cell
puts "cmp_sa: [box values]"
quit -noprompt
