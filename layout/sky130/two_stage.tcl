# Shared layout of the two-stage Miller op-amps, the integrator op-amp and the summer.
#
# Transistor rows are stacked with the PMOS on top in one n-well, the NMOS
# below, then the zero and sense resistor banks with the two Miller capacitors
# and, right of them, the two sense capacitors above them on metal3 and metal4.
# Every net meets its own metal3 spine in the channel at the right, where the
# ports are labelled. A cell may add rows of device pairs below the input pair,
# each given as the arguments of lay::pair_cell, on nets that the channel
# already carries.

source [file join [file dirname [info script]] common.tcl]

namespace import ::tcl::mathop::*

proc two_stage_build {cell root ports extra} {
    global size
    source $root/params_$cell.tcl

    load $cell -silent
    snap internal
    box values 0 0 0 0

    # transistor rows, top to bottom
    set pmos [list \
        [list [lay::pair_cell pfet cm_load cmfb cref cmfb cref vdd vdd]] \
        [list [lay::pair_cell pfet load d1 d2 cmfb cmfb vdd vdd]] \
        [list [lay::pair_cell pfet driver outp outn d1 d2 vdd vdd]]]
    set nmos [list [list [lay::pair_cell nfet pair d1 d2 inp inn tail vss 1]]]
    foreach cell_args $extra {
        lappend nmos [list [lay::pair_cell {*}$cell_args]]
    }
    lappend nmos \
        [list [lay::pair_cell nfet cm_pair cmfb cref sense vcm ctail vss]] \
        [list [lay::single_cell nfet bias ibias ibias vss vss] \
              [lay::single_cell nfet tail tail ibias vss vss] \
              [lay::single_cell nfet cm_tail ctail ibias vss vss]]

    # The sinks take two rows, the second mirrored, when one row would be the widest part.
    set sinks [list [lay::pair_cell nfet sink outp outn ibias ibias vss vss]]
    # the capacitor block: Miller cell, 1.3 um, sense-capacitor cell, each cell 0.93 um past its plate
    set widest [+ $size(miller.w) $size(sense_cap.w) 5.02]
    foreach row [concat $pmos $nmos] {
        set widest [expr {max($widest, [lay::mos_row_width $row])}]
    }
    set sink_m $size(sink.m)
    if {$sink_m > 1 && [lay::mos_row_width $sinks] > $widest} {
        set first [expr {($sink_m + 1) / 2}]
        lappend nmos \
            [list [lay::pair_cell nfet sink outp outn ibias ibias vss vss 0 $first]] \
            [list [lay::pair_cell nfet sink outn outp ibias ibias vss vss 0 [- $sink_m $first]]]
    } else {
        lappend nmos $sinks
    }

    set top 0.0
    set well_right 0.0
    set well_top [- $top 0.2]
    foreach row $pmos {
        set bottom [- $top [lay::mos_row_height $row]]
        set well_right [expr {max($well_right, [lay::mos_row_width $row])}]
        set well_bottom [- $bottom 0.3]
        set top [- [lay::mos_row $row 0.0 $bottom] 0.4]
    }
    lay::rect nwell -0.3 $well_bottom [+ $well_right 0.3] $well_top

    # keep the NMOS clear of the n-well
    set top [expr {min($top, $well_bottom - 1.0)}]
    foreach row $nmos {
        set bottom [- $top [lay::mos_row_height $row]]
        set top [- [lay::mos_row $row 0.0 $bottom] 0.4]
    }

    # resistor banks, zero on the left, sense on the right
    set zero [lay::bank_frame $size(zero.w) $size(zero.l) $size(zero.segments)]
    set sense [lay::bank_frame $size(sense.w) $size(sense.l) $size(sense.segments)]
    lassign [lay::bank_levels $size(sense.segments)] sense_top sense_bottom

    # The zero bank's runs cross the sense bank, so they start beyond its levels.
    set climb [expr {int(ceil(([dict get $sense end] - [dict get $zero end]) / $lay::track_pitch))}]
    set zero_level [expr {max(2, max($sense_top, $sense_bottom) + $climb)}]
    lassign [lay::bank_levels $size(zero.segments)] zero_top zero_bottom

    set cap_w $size(miller.w)
    set cap_l $size(miller.l)
    set half [+ $cap_l 2.6]
    foreach reach [list \
            [lay::bank_reach $size(sense.l) $sense_top $sense_bottom] \
            [lay::bank_reach $size(zero.l) [+ $zero_level $zero_top -2] [+ $zero_level $zero_bottom -2]]] {
        set half [expr {max($half, -[lindex $reach 0], [lindex $reach 1])}]
    }
    set bank_y [- $top $half]

    set zero_x [+ 0.5 [/ [dict get $zero width] 2.0]]
    lay::bank $size(zero.w) $size(zero.l) $size(zero.segments) $zero_x $bank_y \
        {d1 d2 z1 z2} $zero_level $zero_level
    set sense_x [+ $zero_x [/ [dict get $zero width] 2.0] 1.5 [/ [dict get $sense width] 2.0]]
    lay::bank $size(sense.w) $size(sense.l) $size(sense.segments) $sense_x $bank_y \
        {outp outn sense sense} 2 2

    # Miller capacitors, one above the other over the banks
    #
    # The generator centres its bounding box, which includes the bottom plate's
    # contact column on the right, so the plates sit 0.73 um left of the origin.
    set cap_cell [lay::generate sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l]
    set cap_x [+ [/ $cap_w 2.0] 0.93]
    set plate_x [- $cap_x 0.73]
    set plate_edge [+ $plate_x [/ $cap_w 2.0] -0.195]
    lay::extent [+ $cap_x [/ $cap_w 2.0] 0.93]
    foreach {net plate side} {outp z1 1 outn z2 -1} {
        set cap_y [lay::grid [+ $bank_y [* $side [+ [/ $cap_l 2.0] 0.8]]]]
        lay::place $cap_cell $cap_x $cap_y

        # bottom plate from its metal4 column
        lay::run $net m4 $cap_y [+ $plate_x [/ $cap_w 2.0] 1.16]

        # top plate through a tab past the outer edge
        set tab_y [+ $cap_y [* $side [+ [/ $cap_l 2.0] 0.8]]]
        lay::rect m4 [- $plate_edge 1.0] [+ $cap_y [* $side [- [/ $cap_l 2.0] 1.0]]] \
            $plate_edge [+ $tab_y [* $side 0.2]]
        lay::run $plate m4 $tab_y [- $plate_edge 1.0]
    }

    # Sense capacitors, right of the Miller capacitors (1.3 um apart, for the 1.34 um from a
    # MIM plate to another metal3) and between their bottom-plate runs,
    # bottom plates to the outputs and top plates joined by one tab to the sense node. The
    # sizer keeps their length within half a Miller side less 1 um.
    set cs_w $size(sense_cap.w)
    set cs_l $size(sense_cap.l)
    set cs_cell [lay::generate sky130_fd_pr__cap_mim_m3_1 w $cs_w l $cs_l]
    set cs_x [+ $cap_w 1.86 1.3 [/ $cs_w 2.0] 0.93]
    set cs_plate_x [- $cs_x 0.73]
    set cs_edge [+ $cs_plate_x [/ $cs_w 2.0] -0.195]
    lay::extent [+ $cs_x [/ $cs_w 2.0] 0.93]
    foreach {net side} {outp 1 outn -1} {
        set cs_y [lay::grid [+ $bank_y [* $side [+ [/ $cs_l 2.0] 0.8]]]]
        lay::place $cs_cell $cs_x $cs_y
        lay::run $net m4 $cs_y [+ $cs_plate_x [/ $cs_w 2.0] 1.16]
    }
    # the tab reaches 1 um into each top plate
    lay::rect m4 [- $cs_edge 1.0] [lay::grid [- $bank_y 1.8]] $cs_edge [lay::grid [+ $bank_y 1.8]]
    lay::run sense m4 $bank_y [- $cs_edge 1.0]

    # spine channel, with a quiet spine between the nets of the two halves
    set spines [lay::channel {vdd d1 cmfb d2 cref outp sense outn ibias z1 vcm z2 tail inp ctail inn vss} \
        [+ $lay::right 0.6]]

    set index 1
    foreach net $ports {
        lay::pin $spines $net $index
        incr index
    }

    select top cell
    file mkdir $root/gds
    gds write $root/gds/$cell.gds
}

# Draw the cell from build/ctdsm_sky130/params_<cell>.tcl and write its GDS, or exit 1
proc two_stage_main {cell {extra {}}} {
    set root build/ctdsm_sky130
    set ports {inp inn outp outn vcm ibias vdd vss}
    if {[catch {two_stage_build $cell $root $ports $extra} message]} {
        puts stderr "$cell: $message"
        puts stderr $::errorInfo
        exit 1
    }
    quit -noprompt
}
