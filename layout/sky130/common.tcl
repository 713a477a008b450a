# Placement and routing procedures shared by the sky130 analog cells.
#
# A cell is a stack of rows of kit generator cells (guard-ringed transistors
# or resistor banks). Every row brings its nets out as horizontal metal2 runs
# that end on vertical metal3 spines in a channel at the right of the stack,
# and capacitors reach the spines on metal4. Coordinates are in um.

namespace eval lay {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # runs to the channel as {net layer y x}, right edge of all cells
    variable runs {}
    variable right -1e9

    # spine pitch, metal2 track pitch
    variable spine_pitch 0.7
    variable track_pitch 0.46
}

# Geometry helpers

proc lay::grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc lay::units {value} {
    return [expr {int(round($value / 0.005))}]
}

proc lay::rect {layer x1 y1 x2 y2} {
    set xa [units [expr {min($x1, $x2)}]]
    set xb [units [expr {max($x1, $x2)}]]
    set ya [units [expr {min($y1, $y2)}]]
    set yb [units [expr {max($y1, $y2)}]]
    box values $xa $ya $xb $yb
    paint $layer
}

proc lay::extent {x} {
    variable right
    set right [expr {max($right, $x)}]
}

# via1 with its metal1 landing stretched along one axis (h or v)
proc lay::via1 {x y {stretch v}} {
    if {$stretch eq "v"} {
        rect m1 [- $x 0.13] [- $y 0.16] [+ $x 0.13] [+ $y 0.16]
    } else {
        rect m1 [- $x 0.16] [- $y 0.13] [+ $x 0.16] [+ $y 0.13]
    }
    rect m2 [- $x 0.16] [- $y 0.14] [+ $x 0.16] [+ $y 0.14]
    rect via1 [- $x 0.13] [- $y 0.13] [+ $x 0.13] [+ $y 0.13]
}

proc lay::via2 {x y} {
    rect m2 [- $x 0.185] [- $y 0.14] [+ $x 0.185] [+ $y 0.14]
    rect m3 [- $x 0.17] [- $y 0.17] [+ $x 0.17] [+ $y 0.17]
    rect via2 [- $x 0.14] [- $y 0.14] [+ $x 0.14] [+ $y 0.14]
}

proc lay::via3 {x y} {
    rect m3 [- $x 0.17] [- $y 0.2] [+ $x 0.17] [+ $y 0.2]
    rect m4 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
    rect via3 [- $x 0.16] [- $y 0.16] [+ $x 0.16] [+ $y 0.16]
}

# Horizontal run from x to the spine of net, drawn with the channel
proc lay::run {net layer y x} {
    variable runs
    lappend runs [list $net $layer [grid $y] [grid $x]]
}

# Generator cells

proc lay::generate {device args} {
    return [magic::gencell_makecell sky130::$device {*}$args]
}

proc lay::place {cell x y} {
    set x [units $x]
    set y [units $y]
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
}

# Transistor cells
#
# A cell is a dict: type (nfet or pfet), w, l, nf, gates (net of every
# finger), contacts (net of every diffusion contact, nf+1 of them), supply,
# and dummies (1 for an isolated dummy finger at each end, tied to supply).
# Gates are contacted on top only, so the diffusion strips can run down
# through the guard ring to the tracks below. The offsets in mos_frame repeat
# the generator's own arithmetic (contact, gate and ring spacings), so our
# vias land on its contacts. Below 0.3 um the generator moves its contacts, so
# shorter gates are refused.

proc lay::gate_offset {type} {
    return [expr {$type eq "pfet" ? 0.32 : 0.275}]
}

# Two devices of one size group, fingers in the order A B B A A B B A ...
# count, if given, is the number of fingers of each device in this cell.
proc lay::pair_cell {type group drainA drainB gateA gateB source supply {dummies 0} {count {}}} {
    upvar #0 size params
    set m [expr {$count eq "" ? $params($group.m) : $count}]
    set nf [expr {2 * $m}]
    set gates {}
    for {set f 0} {$f < $nf} {incr f} {
        set k [expr {($f + 1) / 2}]
        lappend gates [expr {$k % 2 == 0 ? $gateA : $gateB}]
    }
    set contacts {}
    for {set c 0} {$c <= $nf} {incr c} {
        if {$c % 2} {
            lappend contacts $source
        } else {
            lappend contacts [expr {($c / 2) % 2 == 0 ? $drainA : $drainB}]
        }
    }
    return [dict create type $type w $params($group.w) l $params($group.l) nf $nf \
        gates $gates contacts $contacts supply $supply dummies $dummies]
}

proc lay::single_cell {type group drain gate source supply} {
    upvar #0 size params
    set nf $params($group.m)
    set contacts {}
    for {set c 0} {$c <= $nf} {incr c} {
        lappend contacts [expr {$c % 2 ? $drain : $source}]
    }
    return [dict create type $type w $params($group.w) l $params($group.l) nf $nf \
        gates [lrepeat $nf $gate] contacts $contacts supply $supply dummies 0]
}

# Finger pitch, core width and ring size of a transistor cell
proc lay::mos_frame {spec} {
    dict with spec {}
    if {$l < 0.3} {
        error "gate length $l um is under the 0.3 um these rows are drawn for"
    }
    set gtp [gate_offset $type]
    set pitch [+ $l 0.29]
    set corex [+ [* $nf $pitch] 0.29]
    set corey [+ $w $gtp 0.295]
    set side 0.425
    if {$dummies} {
        set side [+ $l 1.285]
    }
    set gx [+ $corex [* 2 $side]]
    set gy [+ $corey 0.69]
    # The gate centre sits below the cell origin, since only the top has contacts.
    set yc [grid [expr {-($gtp + 0.035) / 2.0}]]
    return [dict create pitch $pitch corex $corex gx $gx gy $gy yc $yc gtp $gtp]
}

# Half width of a transistor cell to the outer edge of its ring
proc lay::mos_halfwidth {spec} {
    return [expr {[dict get [mos_frame $spec] gx] / 2.0 + 0.2}]
}

# Draw one transistor cell centred at x, with its ring bottom at ybottom.
# Adds the strips to land on the tracks below to the dict tracks
# (net -> list of {x ytop}) and returns it.
proc lay::mos_cell {spec x ybottom tracks} {
    variable track_pitch
    dict with spec {}
    set frame [mos_frame $spec]
    dict with frame {}
    set device sky130_fd_pr__${type}_01v8
    set y [grid [+ $ybottom [/ $gy 2.0]]]
    set x [grid $x]
    set common [list w $w l $l m 1 topc 1 botc 0 full_metal 1]
    set cell [generate $device {*}$common nf $nf guard 1 viagl 100 viagr 100 \
        {*}[expr {$dummies ? [list set_x_to_guard [+ $l 1.285]] : {}}]]
    place $cell $x $y
    extent [+ $x [/ $gx 2.0] 0.3]

    set gate_y [grid [+ $y $yc [/ $w 2.0] $gtp]]
    set strap_a [+ $gate_y 0.015]
    set strap_b [+ $strap_a $track_pitch]
    set first_x [+ $x [* -0.5 [- $nf 1] $pitch]]
    set first_c [+ $x [* -0.5 $nf $pitch]]
    set strip_bottom [+ $y $yc [/ $w -2.0]]

    # gate straps, a second gate net lifted one track above the pads
    set upper {}
    if {[llength [lsort -unique $gates]] > 1} {
        set upper [lindex $gates 1]
    }
    for {set f 0} {$f < $nf} {incr f} {
        set fx [grid [+ $first_x [* $f $pitch]]]
        set net [lindex $gates $f]
        if {$net eq $upper} {
            rect m1 [- $fx 0.13] [- $gate_y 0.115] [+ $fx 0.13] [+ $strap_b 0.16]
            via1 $fx $strap_b
        } else {
            via1 $fx $strap_a h
        }
        if {![info exists start($net)]} {
            set start($net) $fx
        }
    }
    foreach net [array names start] {
        set ys [expr {$net eq $upper ? $strap_b : $strap_a}]
        run $net m2 $ys [- $start($net) 0.2]
    }

    # diffusion strips
    for {set c 0} {$c <= $nf} {incr c} {
        set cx [grid [+ $first_c [* $c $pitch]]]
        dict lappend tracks [lindex $contacts $c] [list $cx $strip_bottom]
    }

    # ring to the supply track, from the bottom of its left metal1 side
    set ring_x [grid [- $x [/ $gx 2.0]]]
    dict lappend tracks $supply [list $ring_x [+ $y [/ $gy -2.0] 0.025]]

    # dummies, gate tied to the outer strip, both strips to the supply track
    if {$dummies} {
        set dummy [generate $device {*}$common nf 1 guard 0]
        foreach side {-1 1} {
            set dx [grid [+ $x [* $side [+ [/ $corex 2.0] 0.28 [/ [+ $l 0.58] 2.0]]]]]
            place $dummy $dx $y
            set outer [grid [+ $dx [* $side [/ $pitch 2.0]]]]
            set inner [grid [- $dx [* $side [/ $pitch 2.0]]]]
            rect m1 $outer [- [+ $y $yc [/ $w 2.0]] 0.3] $dx [+ $gate_y 0.115]
            dict lappend tracks $supply [list $outer $strip_bottom] [list $inner $strip_bottom]
        }
    }
    return $tracks
}

# A row of transistor cells side by side, ring bottoms aligned at ybottom.
# The track band below holds one metal2 track per net, the supply first.
# Returns the y of the bottom of the band.
proc lay::mos_row {cells x ybottom} {
    variable track_pitch
    set tracks [dict create]
    set order {}
    set cursor $x
    foreach spec $cells {
        lappend order [dict get $spec supply]
        set half [mos_halfwidth $spec]
        set cursor [+ $cursor $half]
        set tracks [mos_cell $spec $cursor $ybottom $tracks]
        set cursor [+ $cursor $half 0.6]
    }
    foreach spec $cells {
        foreach net [dict get $spec contacts] {
            lappend order $net
        }
    }
    set y [- $ybottom 0.55]
    set seen {}
    foreach net $order {
        if {$net in $seen} {
            continue
        }
        lappend seen $net
        set xs {}
        foreach strip [dict get $tracks $net] {
            lassign $strip sx sy
            rect m1 [- $sx 0.115] $y [+ $sx 0.115] $sy
            via1 $sx $y
            lappend xs $sx
        }
        run $net m2 $y [- [tcl::mathfunc::min {*}$xs] 0.16]
        set y [- $y $track_pitch]
    }
    return [+ $y $track_pitch -0.14]
}

# Total width of a row of transistor cells
proc lay::mos_row_width {cells} {
    set width -0.6
    foreach spec $cells {
        set width [+ $width [* 2 [mos_halfwidth $spec]] 0.6]
    }
    return $width
}

# Height of a row above its ring bottom
proc lay::mos_row_height {cells} {
    set height 0
    foreach spec $cells {
        set gy [dict get [mos_frame $spec] gy]
        set height [expr {max($height, $gy + 0.3)}]
    }
    return $height
}

# Resistor banks
#
# Two chains (A and B) of equal strips, interleaved A B A B, each strip a
# separate res_high_po device. Series links alternate between the top and
# bottom ends on metal2, chain A on the level nearest the strips and chain B
# one level out. Both chains start at the bottom; the runs of their ends take
# the next free levels beyond the links.

proc lay::bank_model {w} {
    set names {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    foreach {width name} $names {
        if {abs($w - $width) < 1e-6} {
            return sky130_fd_pr__res_high_po_$name
        }
    }
    error "no res_high_po of width $w"
}

proc lay::bank_frame {w l segments} {
    set pitch [+ $w 0.48]
    set end [grid [+ [/ [- $l 0.16] 2.0] 1.985]]
    return [dict create pitch $pitch end $end count [* 2 $segments] \
        width [+ [* 2 $segments $pitch] -0.48]]
}

# Metal2 levels a bank uses above and below its strips, as {top bottom}
proc lay::bank_levels {segments} {
    if {$segments % 2} {
        return {4 4}
    }
    return {2 6}
}

# Draw a bank centred at (x, y), with the nets {startA startB endA endB}.
# The runs of the ends use levels from top_level + 1 and bottom_level + 1.
proc lay::bank {w l segments x y ends top_level bottom_level} {
    variable track_pitch
    set frame [bank_frame $w $l $segments]
    dict with frame {}
    set cell [generate [bank_model $w] w $w l $l nx $count m 1 guard 0]
    place $cell $x $y
    set first [+ $x [* -0.5 [- $count 1] $pitch]]
    lassign $ends start_a start_b end_a end_b
    set top [+ $y $end]
    set bottom [- $y $end]
    extent [+ $first [* [- $count 1] $pitch] 0.5]

    foreach chain {0 1} {
        for {set k 0} {$k < $segments} {incr k} {
            set strip [+ [* 2 $k] $chain]
            set sx [grid [+ $first [* $strip $pitch]]]
            foreach side {bottom top} {
                set at [expr {$side eq "top" ? $top : $bottom}]
                set dir [expr {$side eq "top" ? 1 : -1}]
                # even segments are entered at the bottom
                set entering [expr {($side eq "bottom") == ($k % 2 == 0)}]
                if {$entering && $k == 0} {
                    set net [expr {$chain ? $start_b : $start_a}]
                    set level [expr {$side eq "top" ? [incr top_level] : [incr bottom_level]}]
                } elseif {!$entering && $k == $segments - 1} {
                    set net [expr {$chain ? $end_b : $end_a}]
                    set level [expr {$side eq "top" ? [incr top_level] : [incr bottom_level]}]
                } else {
                    set net ""
                    set level [expr {$chain + 1}]
                }
                set ly [grid [+ $at [* $dir [+ 0.09 [* $level $track_pitch]]]]]
                rect m1 [- $sx 0.13] $at [+ $sx 0.13] [+ $ly [* $dir 0.16]]
                via1 $sx $ly
                if {$net ne ""} {
                    run $net m2 $ly [- $sx 0.16]
                } elseif {!$entering} {
                    set next [grid [+ $sx [* 2 $pitch]]]
                    rect m2 [- $sx 0.16] [- $ly 0.14] [+ $next 0.16] [+ $ly 0.14]
                }
            }
        }
    }
}

# Lowest and highest y of a bank's metal, relative to its centre
proc lay::bank_reach {l top_level bottom_level} {
    variable track_pitch
    set end [grid [+ [/ [- $l 0.16] 2.0] 1.985]]
    return [list [- 0 $end 0.09 [* $bottom_level $track_pitch] 0.3] \
        [+ $end 0.09 [* $top_level $track_pitch] 0.3]]
}

# Channel
#
# Every net gets one vertical metal3 spine, spanning the runs that end on it.
# Spines whose spans do not overlap share a column, taken left to right in
# the order the nets are given, from x. Runs are extended to their spine and
# dropped onto it with a via; they only cross other spines on metal2 or
# metal4. Returns a dict of net -> {x ymin ymax}.
proc lay::channel {nets x} {
    variable runs
    variable spine_pitch

    # spans
    set spans [dict create]
    foreach entry $runs {
        lassign $entry net layer y
        if {$net ni $nets} {
            error "net $net has no spine"
        }
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] ymin ymax
            dict set spans $net [list [expr {min($ymin, $y)}] [expr {max($ymax, $y)}]]
        } else {
            dict set spans $net [list $y $y]
        }
    }

    # columns, with room above each spine for its label
    set tops {}
    set spines [dict create]
    foreach net $nets {
        if {![dict exists $spans $net]} {
            error "spine $net has no connection"
        }
        lassign [dict get $spans $net] ymin ymax
        set mid [/ [+ $ymin $ymax] 2.0]
        set ymin [expr {min($ymin - 0.2, $mid - 0.4)}]
        set ymax [expr {max($ymax + 0.2, $mid + 0.4)}]
        set column 0
        while {$column < [llength $tops] && [lindex $tops $column 0] < $ymax + 1.0 \
                && [lindex $tops $column 1] > $ymin - 1.0} {
            incr column
        }
        set px [grid [+ $x 0.17 [* $column $spine_pitch]]]
        if {$column == [llength $tops]} {
            lappend tops [list $ymin $ymax]
        } else {
            lassign [lindex $tops $column] low high
            lset tops $column [list [expr {min($low, $ymin)}] [expr {max($high, $ymax)}]]
        }
        rect m3 [- $px 0.17] $ymin [+ $px 0.17] $ymax
        dict set spines $net [list $px $ymin $ymax]
    }

    foreach entry $runs {
        lassign $entry net layer y xs
        set px [lindex [dict get $spines $net] 0]
        if {$layer eq "m2"} {
            rect m2 $xs [- $y 0.14] [+ $px 0.185] [+ $y 0.14]
            via2 $px $y
        } else {
            rect m4 $xs [- $y 0.2] [+ $px 0.2] [+ $y 0.2]
            via3 $px $y
        }
    }
    return $spines
}

# Label a port on the top end of its spine, clear of the vias
proc lay::pin {spines net index} {
    lassign [dict get $spines $net] px ymin ymax
    rect m3 [- $px 0.17] [- $ymax 0.1] [+ $px 0.17] [+ $ymax 0.5]
    box values [units [- $px 0.1]] [units [+ $ymax 0.1]] [units [+ $px 0.1]] [units [+ $ymax 0.3]]
    label $net c metal3
    # Magic's port command fails when called from inside a namespace
    uplevel #0 [list port $net make $index]
}
