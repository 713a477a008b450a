# Layout of the integrator op-amp; sizes come from build/ctdsm_sky130/params.tcl.
#
# Transistor rows are stacked with the PMOS on top in one n-well, the NMOS
# below, then the zero and sense resistor banks with the two Miller capacitors
# above them on metal3 and metal4. Every net meets its own metal3 spine in the
# channel at the right, where the ports are labelled.

set root build/ctdsm_sky130
set ports {inp inn outp outn vcm ibias vdd vss}

namespace import ::tcl::mathop::*

proc build {root ports} {
    global size
    source [file join [file dirname [info script]] common.tcl]
    source $root/params.tcl

    load opamp -silent
    snap internal
    box values 0 0 0 0

    # transistor rows, top to bottom
    set pmos [list \
        [list [lay::pair_cell pfet cm_load cmfb cref cmfb cref vdd vdd]] \
        [list [lay::pair_cell pfet load d1 d2 cmfb cmfb vdd vdd]] \
        [list [lay::pair_cell pfet driver outp outn d1 d2 vdd vdd]]]
    set nmos [list \
        [list [lay::pair_cell nfet pair d1 d2 inp inn tail vss 1]] \
        [list [lay::pair_cell nfet cm_pair cmfb cref sense vcm ctail vss]] \
        [list [lay::single_cell nfet bias ibias ibias vss vss] \
              [lay::single_cell nfet tail tail ibias vss vss] \
              [lay::single_cell nfet cm_tail ctail ibias vss vss]] \
        [list [lay::pair_cell nfet sink outp outn ibias ibias vss vss]]]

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

    # resistor banks: zero resistors on the left, sense resistors interleaved on the right
    set zero_frame [lay::bank_frame $size(zero.w) $size(zero.l) $size(zero.segments)]
    set sense_frame [lay::bank_frame $size(sense.w) $size(sense.l) $size(sense.segments)]
    set zero_end [dict get $zero_frame end]
    set sense_end [dict get $sense_frame end]

    # the zero bank's runs pass over the sense bank, so they start beyond its levels
    set sense_levels 2
    if {$size(sense.segments) % 2 == 0} {
        set sense_top_used 2
        set sense_bottom_used 6
    } else {
        set sense_top_used 4
        set sense_bottom_used 4
    }
    set sense_used [expr {max($sense_top_used, $sense_bottom_used)}]
    set zero_level [expr {max(2, $sense_used + int(ceil(($sense_end - $zero_end) / $lay::track_pitch)))}]

    set cap_w $size(miller.w)
    set cap_l $size(miller.l)
    set reach_sense [lay::bank_reach $size(sense.l) $sense_top_used $sense_bottom_used]
    set reach_zero [lay::bank_reach $size(zero.l) [+ $zero_level 2] [+ $zero_level 2]]
    set bank_half [expr {max(-[lindex $reach_sense 0], [lindex $reach_sense 1], \
        -[lindex $reach_zero 0], [lindex $reach_zero 1])}]
    set cap_half [+ $cap_l 0.4 1.2 1.0]
    set half [expr {max($bank_half, $cap_half)}]
    set bank_y [- $top $half]

    set zero_x [+ 0.5 [/ [dict get $zero_frame width] 2.0]]
    lay::bank $size(zero.w) $size(zero.l) $size(zero.segments) $zero_x $bank_y \
        {d1 d2 z1 z2} $zero_level $zero_level
    set sense_x [+ $zero_x [/ [dict get $zero_frame width] 2.0] 1.5 \
        [/ [dict get $sense_frame width] 2.0]]
    lay::bank $size(sense.w) $size(sense.l) $size(sense.segments) $sense_x $bank_y \
        {outp outn sense sense} $sense_levels $sense_levels

    # Miller capacitors, one above the other over the banks
    set cap_cell [lay::generate sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l]
    set cap_x [+ [/ $cap_w 2.0] 0.93]
    foreach {net plate side} {outp z1 1 outn z2 -1} {
        set cy [lay::grid [+ $bank_y [* $side [+ [/ $cap_l 2.0] 0.2 0.6]]]]
        lay::place $cap_cell $cap_x $cy
        lay::extent [- $cap_x [/ $cap_w 2.0] 0.93] [+ $cap_x [/ $cap_w 2.0] 0.93]
        set mid [- $cap_x 0.73]
        # bottom plate from its metal4 strip at the right edge
        lay::run $net m4 $cy [+ $mid [/ $cap_w 2.0] 1.16]
        # top plate through a tab past the far edge of the plates
        set plate_edge [+ $mid [/ $cap_w 2.0] -0.195]
        set tab_y [+ $cy [* $side [+ [/ $cap_l 2.0] 0.8]]]
        lay::rect m4 [- $plate_edge 1.0] [+ $cy [* $side [- [/ $cap_l 2.0] 1.0]]] \
            $plate_edge [+ $tab_y [* $side 0.2]]
        lay::run $plate m4 $tab_y [- $plate_edge 1.0]
    }

    # spine channel
    set spines [lay::channel {vdd cmfb cref d1 d2 outp outn z1 z2 sense ibias inp inn vcm tail ctail vss} \
        [+ $lay::right 0.6]]

    set index 1
    foreach net $ports {
        lay::pin $spines $net $index
        incr index
    }

    select top cell
    file mkdir $root/gds
    gds write $root/gds/opamp.gds
}

if {[catch {build $root $ports} message]} {
    puts stderr "opamp: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
