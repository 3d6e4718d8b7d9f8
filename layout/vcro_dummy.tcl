source build/layout/params.tcl
source layout/draw.tcl
source layout/rows.tcl

load vcro_dummy
cellname delete vcro_dummy
load vcro_dummy

# FLOORPLAN
# The dummy faces a stage with its right edge. Its rows repeat the stage's
# outer enable fingers, starting as far from the edge as a stage's own
# fingers end from its edge, so that an end stage sees the same poly and
# diffusion beside it as an inner one.
set stage_margin 0.75
set outer_margin 0.45
proc row_width {device} {
    set l [set ::${device}_l]
    return [expr {2 * $::row_end + $::dummy_gates * $l + ($::dummy_gates - 1) * $::contacted}]
}
set row_n [row_width enable_n]
set row_p [row_width enable_p]
set cell_width [expr {ceil(($outer_margin + max($row_n, $row_p) + $stage_margin) * 100.0 - 1e-6) / 100.0}]

rails $cell_width $vdd_y $well_bottom $cell_height $ports_vcro_dummy

# TRACKS
# The stage's metal2 tracks run on through the dummy, so that a row's tracks
# reach its ends. The VSS shield is tied to the rail here too.
foreach y [list $tune_y $shield_y $en_y $reset_y $enb_y] {
    rect metal2 0 [expr {$y - 0.15}] $cell_width [expr {$y + 0.15}]
}
set tie_x [expr {$outer_margin / 2.0 + 0.01}]
rect metal1 [expr {$tie_x - 0.16}] 0 [expr {$tie_x + 0.16}] [expr {$shield_y + 0.16}]
m1_via $tie_x $shield_y

# ROWS
# Every contact goes on li to its rail, and the gates are joined by a poly
# bar outside the row whose contact sits on one of those li columns.
foreach {device diff contact} {enable_n ndiff ndiffc enable_p pdiff pdiffc} {
    set w [finger_w $device]
    set l [set ${device}_l]
    set x1 [expr {$cell_width - $stage_margin}]
    set x0 [expr {$x1 - [row_width $device]}]
    if {$device eq "enable_n"} {
        set y0 [expr {$n_top - $w}]
        set y1 $n_top
        set bar [list [expr {$y0 - 0.45}] [expr {$y0 - 0.25}]]
        set rail_y 0.155
    } else {
        set y0 $p_bottom
        set y1 [expr {$p_bottom + $w}]
        set bar [list [expr {$y1 + 0.25}] [expr {$y1 + 0.45}]]
        set rail_y $vdd_y
    }
    rect $diff $x0 $y0 $x1 $y1

    set columns [list [expr {$x0 + 0.145}]]
    set x [expr {$x0 + $row_end}]
    for {set k 0} {$k < $dummy_gates} {incr k} {
        if {$device eq "enable_n"} {
            rect poly $x [lindex $bar 0] [expr {$x + $l}] [expr {$y1 + $endcap}]
        } else {
            rect poly $x [expr {$y0 - $endcap}] [expr {$x + $l}] [lindex $bar 1]
        }
        set x [expr {$x + $l}]
        if {$k < $dummy_gates - 1} {
            lappend columns [expr {$x + 0.14}]
            set x [expr {$x + $contacted}]
        }
    }
    lappend columns [expr {$x1 - 0.145}]
    rect poly [expr {$x0 + $row_end}] {*}[lrange $bar 0 0] [expr {$x1 - $row_end}] [lindex $bar 1]

    foreach x $columns {
        diff_contact $contact $x [expr {$y0 + 0.06}] [expr {$y1 - 0.06}]
        rect li [expr {$x - 0.085}] [expr {min($rail_y, $y0)}] [expr {$x + 0.085}] [expr {max($rail_y, $y1)}]
    }
    set bar_x [lindex $columns 1]
    set bar_y [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
    rect poly [expr {$bar_x - 0.14}] [expr {$bar_y - 0.165}] [expr {$bar_x + 0.14}] [expr {$bar_y + 0.165}]
    poly_contact $bar_x $bar_y y
}

finish vcro_dummy $cell_width $cell_height
