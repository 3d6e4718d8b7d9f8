source build/layout/params.tcl
source layout/draw.tcl
source layout/rows.tcl

# SIZES THE DRAWING TAKES
# The design reader refuses every other size, so these guards only catch a
# params.tcl that did not come from it.
set enable_devices {enb_driver_n enb_driver_p en_driver_n en_driver_p}
foreach device $enable_devices {
    if {[set ${device}_m] != 1 || [set ${device}_nf] != 1} {
        error "vcro_enable: $device is drawn from m = 1 and nf = 1"
    }
}

load vcro_enable
cellname delete vcro_enable
load vcro_enable

# FINGERS
# Each device is split into the fewest equal fingers that fit its band and
# fall on the 5 nm grid. A split that would need fingers under the kit's
# 0.42 um stops the script, since LVS would still pass on the merged width.
proc fingers {device band} {
    set w [set ::${device}_w]
    for {set k 1} {$w / $k >= 0.42 - 1e-6} {incr k} {
        set steps [expr {$w / $k * 200.0}]
        if {$w / $k <= $band + 1e-6 && abs($steps - round($steps)) < 1e-6} {
            return [list $k [expr {round($steps) / 200.0}]]
        }
    }
    error "vcro_enable: $device w = $w um has no equal fingers of 0.42 um or more within the $band um band"
}

# FLOORPLAN
# Both rows read from the left: the ENB driver's fingers, a shared rail
# contact, then the ENI driver's fingers. The first ENB driver gate starts at
# the same x in both rows and the last ENI driver gate ends at the same x, so
# that each input crosses the gap on one straight poly strip. The shorter row
# takes up the difference in its shared source diffusion.
set margin 0.18                 ;# n-well enclosure of pdiff at the open left edge
set first_gate [expr {$margin + $row_end}]

foreach kind {n p} band [list $n_height $p_height] {
    foreach device {enb_driver en_driver} {
        lassign [fingers ${device}_$kind $band] count width
        set row($kind,$device,count) $count
        set row($kind,$device,w) $width
        set row($kind,$device,l) [set ${device}_${kind}_l]
    }
}

# Offset of a shared contact from the gate of the device with finger width
# a, when the other device's fingers are b wide
proc shared_offset {a b} {
    if {$a >= $b - 1e-6} {
        return 0.14
    }
    return [expr {$::stepped - 0.14}]
}

proc section {count l} {
    return [expr {$count * $l + ($count - 1) * $::contacted}]
}

set source_x 0
foreach kind {n p} {
    set wa $row($kind,enb_driver,w)
    set wb $row($kind,en_driver,w)
    set row($kind,left_end) [expr {$first_gate + [section $row($kind,enb_driver,count) $row($kind,enb_driver,l)]}]
    set row($kind,left_offset) [shared_offset $wa $wb]
    set row($kind,right_offset) [shared_offset $wb $wa]
    set source_x [expr {max($source_x, $row($kind,left_end) + $row($kind,left_offset))}]
}
set last_gate 0
foreach kind {n p} {
    set last_gate [expr {max($last_gate, $source_x + $row($kind,right_offset)
                                         + [section $row($kind,en_driver,count) $row($kind,en_driver,l)])}]
}
set cell_width [expr {$last_gate + $row_end + $margin}]

rails $cell_width $vdd_y $well_bottom $cell_height $ports_vcro_enable

# Diffusion y span of a finger of width w in row kind
proc span {kind w} {
    if {$kind eq "n"} {
        return [list [expr {$::n_top - $w}] $::n_top]
    }
    return [list $::p_bottom [expr {$::p_bottom + $w}]]
}

# ROWS
# Every gate and contact column of a row, as lists of {x0 x1 device} and
# {x net span}, net being rail, ENB or ENI
foreach kind {n p} {
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    set gates {}
    set columns {}

    # ENB driver, its last contact on the rail
    set count $row($kind,enb_driver,count)
    set l $row($kind,enb_driver,l)
    set enb_span [span $kind $row($kind,enb_driver,w)]
    set x $first_gate
    for {set k 0} {$k < $count} {incr k} {
        set net [expr {($count - $k) % 2 ? "ENB" : "rail"}]
        set column_x [expr {$k == 0 ? $margin + 0.145 : $x - 0.14}]
        lappend columns [list $column_x $net $enb_span]
        lappend gates [list $x [expr {$x + $l}] enb_driver]
        set x [expr {$x + $l + $contacted}]
    }
    set left_end $row($kind,left_end)

    # ENI driver, counted back from the last gate
    set count $row($kind,en_driver,count)
    set l $row($kind,en_driver,l)
    set en_span [span $kind $row($kind,en_driver,w)]
    set right_start [expr {$last_gate - [section $count $l]}]
    set x $right_start
    for {set k 0} {$k < $count} {incr k} {
        lappend gates [list $x [expr {$x + $l}] en_driver]
        set net [expr {$k % 2 ? "rail" : "ENI"}]
        set column_x [expr {$k == $count - 1 ? $cell_width - $margin - 0.145 : $x + $l + 0.14}]
        lappend columns [list $column_x $net $en_span]
        set x [expr {$x + $l + $contacted}]
    }

    # Shared source. A stretched row gets a contact beside each gate, and a
    # stretch long enough for two row ends and a diffusion space is left out.
    set wide_span [expr {$row($kind,enb_driver,w) >= $row($kind,en_driver,w) ? $enb_span : $en_span}]
    set near_left [expr {$left_end + $row($kind,left_offset)}]
    set near_right [expr {$right_start - $row($kind,right_offset)}]
    set split [expr {$right_start - $left_end >= 2 * $row_end + $diff_space}]
    if {$split} {
        lappend columns [list [expr {$left_end + 0.145}] rail $enb_span]
        lappend columns [list [expr {$right_start - 0.145}] rail $en_span]
    } else {
        lappend columns [list $near_left rail $wide_span]
        if {$near_right - $near_left >= 0.34} {
            lappend columns [list $near_right rail $wide_span]
        }
    }

    # Diffusion, with the part that only the wider device has pulled back
    # 0.075 from the narrower gate
    if {$split} {
        rect $diff $margin {*}[lrange $enb_span 0 0] [expr {$left_end + $row_end}] [lindex $enb_span 1]
        rect $diff [expr {$right_start - $row_end}] {*}[lrange $en_span 0 0] [expr {$cell_width - $margin}] \
            [lindex $en_span 1]
    } else {
        rect $diff $margin {*}[lrange $enb_span 0 0] $left_end [lindex $enb_span 1]
        rect $diff $right_start {*}[lrange $en_span 0 0] [expr {$cell_width - $margin}] [lindex $en_span 1]
        set low [expr {max([lindex $enb_span 0], [lindex $en_span 0])}]
        set high [expr {min([lindex $enb_span 1], [lindex $en_span 1])}]
        rect $diff $left_end $low $right_start $high
        if {$row($kind,enb_driver,w) > $row($kind,en_driver,w) + 1e-6} {
            rect $diff $left_end {*}[lrange $wide_span 0 0] [expr {$right_start - 0.075}] [lindex $wide_span 1]
        } elseif {$row($kind,en_driver,w) > $row($kind,enb_driver,w) + 1e-6} {
            rect $diff [expr {$left_end + 0.075}] {*}[lrange $wide_span 0 0] $right_start [lindex $wide_span 1]
        }
    }

    foreach column $columns {
        lassign $column x net column_span
        lassign $column_span y0 y1
        diff_contact $contact $x [expr {$y0 + 0.06}] [expr {$y1 - 0.06}]
    }
    set row($kind,gates) $gates
    set row($kind,columns) $columns
}

# GATES
# Fingers of one device are joined by a poly bar outside the row. Towards the
# gap each finger stops at its end cap, except the first ENB driver gate and
# the last ENI driver gate, which run on into the strips.
foreach kind {n p} {
    foreach device {enb_driver en_driver} {
        set own {}
        foreach gate $row($kind,gates) {
            if {[lindex $gate 2] eq $device} {
                lappend own $gate
            }
        }
        lassign [span $kind $row($kind,$device,w)] y0 y1
        if {$kind eq "n"} {
            set outer [expr {[llength $own] > 1 ? $y0 - 0.25 : $y0 - $endcap}]
            set bar [list [expr {$y0 - 0.45}] [expr {$y0 - 0.25}]]
            set inner [expr {$y1 + $endcap}]
        } else {
            set outer [expr {[llength $own] > 1 ? $y1 + 0.25 : $y1 + $endcap}]
            set bar [list [expr {$y1 + 0.25}] [expr {$y1 + 0.45}]]
            set inner [expr {$y0 - $endcap}]
        }
        foreach gate $own {
            lassign $gate x0 x1
            rect poly $x0 [expr {min($outer, $inner)}] $x1 [expr {max($outer, $inner)}]
        }
        if {[llength $own] > 1} {
            rect poly [lindex $own 0 0] [lindex $bar 0] [lindex $own end 1] [lindex $bar 1]
        }
    }
}

# Strips as wide as the shorter of their two gates, aligned with the gates'
# outer edges, so that no poly notch opens under a longer gate's end cap
set en_strip [expr {min($enb_driver_n_l, $enb_driver_p_l)}]
set enb_strip [expr {min($en_driver_n_l, $en_driver_p_l)}]
rect poly $first_gate $n_top [expr {$first_gate + $en_strip}] $p_bottom
rect poly [expr {$last_gate - $enb_strip}] $n_top $last_gate $p_bottom

# SUPPLIES
# Rail contacts run on li to their rail, drains are strapped on metal1
foreach kind {n p} {
    foreach column $row($kind,columns) {
        lassign $column x net column_span
        lassign $column_span y0 y1
        if {$net eq "rail"} {
            if {$kind eq "n"} {
                rect li [expr {$x - 0.085}] 0.155 [expr {$x + 0.085}] $y1
            } else {
                rect li [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $vdd_y
            }
            continue
        }
        rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
        rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
        lappend drains($kind,$net) $x
    }
}

# OUTPUTS
# ENB leaves on the last ENB drain of the pfet row, up to its track, and ENI
# on the first ENI drain of the nfet row, down to its track. Each row joins
# its drains of one net on metal1 along the gap side.
set enb_x [lindex [lsort -real $drains(p,ENB)] end]
set eni_x [lindex [lsort -real $drains(n,ENI)] 0]
lappend drains(n,ENB) $enb_x
lappend drains(p,ENI) $eni_x
foreach kind {n p} {
    if {$kind eq "n"} {
        set edge [list [expr {$n_top - 0.29}] $n_top]
    } else {
        set edge [list $p_bottom [expr {$p_bottom + 0.29}]]
    }
    foreach net {ENB ENI} {
        set xs $drains($kind,$net)
        rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.115}] [lindex $edge 0] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.115}] [lindex $edge 1]
    }
}

rect metal1 [expr {$enb_x - 0.115}] [expr {$n_top - 0.29}] [expr {$enb_x + 0.115}] $enb_y
m1_via $enb_x $enb_y
pin ENB metal2 [expr {$enb_x - 0.16}] [expr {$enb_y - 0.15}] $cell_width [expr {$enb_y + 0.15}] $ports_vcro_enable

rect metal1 [expr {$eni_x - 0.115}] $en_y [expr {$eni_x + 0.115}] [expr {$p_bottom + 0.29}]
m1_via $eni_x $en_y
pin ENI metal2 [expr {$eni_x - 0.16}] [expr {$en_y - 0.15}] $cell_width [expr {$en_y + 0.15}] $ports_vcro_enable

# INPUTS
# Two levels across the middle of the gap: EN below, from its strip on li to a
# pad over the shared source, and ENB above, on li from its drain strap to
# its strip. The pad sits between the two drain straps.
set gap_middle [expr {$n_top + round(($p_bottom - $n_top) * 100.0) / 200.0}]
set en_level [expr {$gap_middle - 0.25}]
set enb_level [expr {$gap_middle + 0.25}]

set en_gate_x [expr {$first_gate + $en_strip / 2.0}]
poly_contact $en_gate_x $en_level x
rect li $en_gate_x [expr {$en_level - 0.085}] [expr {$source_x + 0.085}] [expr {$en_level + 0.085}]
li_via $source_x $en_level
m1_via $source_x $en_level
pin EN metal2 [expr {$source_x - 0.185}] [expr {$en_level - 0.16}] [expr {$source_x + 0.185}] \
    [expr {$en_level + 0.16}] $ports_vcro_enable

set enb_gate_x [expr {$last_gate - $enb_strip / 2.0}]
poly_contact $enb_gate_x $enb_level x
rect li [expr {$enb_x - 0.085}] [expr {$enb_level - 0.085}] $enb_gate_x [expr {$enb_level + 0.085}]
li_via $enb_x $enb_level

finish vcro_enable $cell_width $cell_height
