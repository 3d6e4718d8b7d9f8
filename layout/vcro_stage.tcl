source build/layout/params.tcl
source layout/draw.tcl
source layout/rows.tcl

# SIZES THE DRAWING TAKES
# The design reader refuses every other size. These guards only catch a
# params.tcl that alytune did not write.
foreach device $stage_devices {
    if {[set ${device}_m] != 1} {
        error "vcro_stage: $device is drawn with m = 1"
    }
    if {$device ni {enable_p enable_n} && [set ${device}_nf] != 1} {
        error "vcro_stage: $device is drawn as one finger"
    }
}

load vcro_stage
cellname delete vcro_stage
load vcro_stage

# Width of the diffusion between two gates of widths a and b, and the offset of
# its contact from the edge of gate a (the contact sits beside the wider gate)
proc gap_width {a b} {
    if {abs($a - $b) < 1e-6} {
        return $::contacted
    }
    return $::stepped
}
proc contact_offset_from {a b} {
    if {$a >= $b - 1e-6} {
        return 0.14
    }
    return [expr {[gap_width $a $b] - 0.14}]
}

# HALF ROWS
# Each half is laid out outwards from its output column: the tune gate, AP,
# the input gate, then the enable fingers. u is the distance from the output
# contact. Both halves share these offsets, half P running to the left of
# OUTN and half N to the right of OUTP.
proc half_row {tune input enable start} {
    set wt [set ::${tune}_w]
    set lt [set ::${tune}_l]
    set wi [set ::${input}_w]
    set li [set ::${input}_l]
    set we [finger_w $enable]
    set le [set ::${enable}_l]
    set nf [set ::${enable}_nf]

    set row [dict create]
    set u $start
    dict set row tune [list $u [expr {$u + $lt}] $wt]
    set u [expr {$u + $lt}]
    dict set row ap [expr {$u + [contact_offset_from $wt $wi]}]
    set u [expr {$u + [gap_width $wt $wi]}]
    dict set row input [list $u [expr {$u + $li}] $wi]
    set u [expr {$u + $li}]

    # Fingers alternate the inner supply node (PUP or PDP) and the rail
    # The first stack contact keeps 0.2 from the input gate, so that the AP
    # strap can run outside AP between the rows
    set contacts [list [list [expr {$u + 0.2}] stack]]
    set u [expr {$u + $::stepped}]
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend fingers [list $u [expr {$u + $le}]]
        set u [expr {$u + $le}]
        set node [expr {$k % 2 ? "stack" : "rail"}]
        lappend contacts [list [expr {$u + 0.14}] $node]
        if {$k == $nf - 1} {
            set u [expr {$u + $::row_end}]
        } else {
            set u [expr {$u + $::contacted}]
        }
    }
    dict set row fingers $fingers
    dict set row contacts $contacts
    dict set row finger_w $we
    dict set row end $u
    return $row
}

proc centre {span} {
    return [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
}

# OUTPUT COLUMNS
# Each output contact sits 0.14 from the wider of its two gates, the tune
# gate of its half or the latch gate beside it (data for OUTN, inverter for
# OUTP). tune is the contact's distance from the tune gate in each row and
# latch its distance from the latch gate.
foreach {side latch} {P nand_data N latch_inv} {
    foreach kind {n p} {
        set wt [set tune_${kind}_w]
        set wl [set ${latch}_${kind}_w]
        set gap [gap_width $wt $wl]
        set tune [expr {$wt >= $wl - 1e-6 ? 0.14 : $gap - 0.14}]
        set geo($side,tune_$kind) $tune
        set geo($side,latch_$kind) [expr {$gap - $tune}]
    }
    set geo($side,latch_offset) [expr {max($geo($side,latch_n) + [set ${latch}_n_l] / 2.0,
                                           $geo($side,latch_p) + [set ${latch}_p_l] / 2.0)}]
    set geo($side,latch_edge) [expr {$geo($side,latch_offset)
                                     - max([set ${latch}_n_l], [set ${latch}_p_l]) / 2.0}]
}

# GAP COLUMNS
# Between the rows the tune pfet's VSS tie sits on the output side of its
# gate, clear of the latch gate's poly. The AP strap runs outside it and the
# INP contact outside that, each 0.17 apart on li. The floor nfet lies over
# the enable fingers outside the INP contact, its gate along y, the contact
# nearer INP being the output and the far one AP.
foreach side {P N} {
    set row_n [half_row tune_n input_n enable_n $geo($side,tune_n)]
    set row_p [half_row tune_p input_p enable_p $geo($side,tune_p)]
    set geo($side,row_n) $row_n
    set geo($side,row_p) $row_p
    set input_u [expr {max([centre [dict get $row_n input]], [centre [dict get $row_p input]])}]
    set tune_p0 [lindex [dict get $row_p tune] 0]
    set tie_u [expr {max(0.345 - $geo($side,latch_edge), $tune_p0 - 0.13)}]
    set ap_gap_u [expr {max([dict get $row_n ap], $tie_u + 0.34)}]
    set pad_u [expr {max($input_u + 0.13, $ap_gap_u + 0.34)}]
    set input_edge [expr {max([lindex [dict get $row_n input] 1], [lindex [dict get $row_p input] 1])}]
    set floor_out_u [expr {max($pad_u + 0.34, $input_edge + 0.22)}]
    set floor_gate_u0 [expr {$floor_out_u + 0.14}]
    set floor_gate_u1 [expr {$floor_gate_u0 + $tune_floor_n_l}]
    set floor_ap_u [expr {$floor_gate_u1 + 0.14}]
    set floor_end_u [expr {$floor_ap_u + 0.145}]
    foreach key {tie_u ap_gap_u pad_u floor_out_u floor_gate_u0 floor_gate_u1 floor_ap_u} {
        set geo($side,$key) [set $key]
    }
    set geo($side,width) [expr {max([dict get $row_n end] + 0.75, [dict get $row_p end] + 0.75,
                                    $floor_end_u + 0.3)}]
}

# Per-side values into the caller's scope
proc side_values {side} {
    foreach key {row_n row_p tie_u ap_gap_u pad_u floor_out_u floor_gate_u0 floor_gate_u1 floor_ap_u} {
        uplevel 1 [list set $key $::geo($side,$key)]
    }
}

# LATCH COLUMNS
# Absolute x, from the OUTN contact at x_outn. The nfet row reads OUTN, data,
# MID, reset, VSS, inverter, OUTP and the pfet row OUTN, data, VDD, reset,
# OUTN, a break, VDD, inverter, OUTP. The n row's VSS diffusion is widened so
# that the inverter gate lines up in both rows.
set x_outn $geo(P,width)

set data_x [expr {$x_outn + $geo(P,latch_offset)}]
set mid_n [gap_width $nand_data_n_w $nand_reset_n_w]
set vdd_p [gap_width $nand_data_p_w $nand_reset_p_w]
set reset_x [expr {$data_x + max($nand_data_n_l / 2.0 + $mid_n + $nand_reset_n_l / 2.0,
                                   $nand_data_p_l / 2.0 + $vdd_p + $nand_reset_p_l / 2.0)}]
# The VSS contact keeps 0.34 from the R contact below the row, so that its li
# passes it on the way to the rail
set inverter_x [expr {$reset_x + max(
    $nand_reset_n_l / 2.0 + [gap_width $nand_reset_n_w $latch_inv_n_w] + $latch_inv_n_l / 2.0,
    0.34 + 0.2 + $latch_inv_n_l / 2.0,
    $nand_reset_p_l / 2.0 + 2 * $row_end + $diff_space + $latch_inv_p_l / 2.0)}]
set x_outp [expr {$inverter_x + $geo(N,latch_offset)}]
# The width is rounded up to 0.01 um, so that the rail contacts can sit
# symmetrically about its centre
set cell_width [expr {ceil(($x_outp + $geo(N,width)) * 100.0 - 1e-6) / 100.0}]

proc half_x {side u} {
    if {$side eq "P"} {
        return [expr {$::x_outn - $u}]
    }
    return [expr {$::x_outp + $u}]
}

# Rectangle in half coordinates, u outwards from the output and y as drawn
proc half_rect {layer side u0 y0 u1 y1} {
    set x0 [half_x $side $u0]
    set x1 [half_x $side $u1]
    rect $layer [expr {min($x0, $x1)}] $y0 [expr {max($x0, $x1)}] $y1
}

rails $cell_width $vdd_y $well_bottom $cell_height $ports_vcro_stage
pin TUNE metal2 0 [expr {$tune_y - 0.15}] $cell_width [expr {$tune_y + 0.15}] $ports_vcro_stage
pin EN metal2 0 [expr {$en_y - 0.15}] $cell_width [expr {$en_y + 0.15}] $ports_vcro_stage
pin R metal2 0 [expr {$reset_y - 0.15}] $cell_width [expr {$reset_y + 0.15}] $ports_vcro_stage
pin ENB metal2 0 [expr {$enb_y - 0.15}] $cell_width [expr {$enb_y + 0.15}] $ports_vcro_stage

# VSS shield between TUNE and EN, tied to the rail at both cell edges
rect metal2 0 [expr {$shield_y - 0.15}] $cell_width [expr {$shield_y + 0.15}]
foreach x [list 0.3 [expr {$cell_width - 0.3}]] {
    rect metal1 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] [expr {$shield_y + 0.16}]
    m1_via $x $shield_y
}

# ONE HALF
# Rows of one half are painted from the output outwards. The output contact
# itself is drawn with the latch.
proc half {side input output} {
    global n_top p_bottom floor_bottom floor_top floor_tie_y ap_line_y vss_line_y pin_y en_y enb_y tune_y \
        endcap ports_vcro_stage
    side_values $side

    foreach kind {n p} {
        set row [set row_$kind]
        set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
        set contact [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
        lassign [dict get $row tune] t0 t1 wt
        lassign [dict get $row input] i0 i1 wi
        set we [dict get $row finger_w]
        if {$kind eq "n"} {
            set span_y [list [expr {$n_top - $wt}] $n_top]
            set input_y [list [expr {$n_top - $wi}] $n_top]
            set finger_y [list [expr {$n_top - $we}] $n_top]
        } else {
            set span_y [list $p_bottom [expr {$p_bottom + $wt}]]
            set input_y [list $p_bottom [expr {$p_bottom + $wi}]]
            set finger_y [list $p_bottom [expr {$p_bottom + $we}]]
        }

        # Diffusion: the tune channel, AP, the input channel and the fingers,
        # each gap as wide as the wider of its two gates, pulled back 0.075 from
        # the narrower gate's poly
        half_rect $diff $side 0 {*}[lrange $span_y 0 0] $t1 [lindex $span_y 1]
        paint_gap $diff $side $t1 $i0 $span_y $input_y
        half_rect $diff $side $i0 [lindex $input_y 0] $i1 [lindex $input_y 1]
        set fingers [dict get $row fingers]
        set previous_end $i1
        set previous_y $input_y
        foreach finger $fingers {
            lassign $finger f0 f1
            paint_gap $diff $side $previous_end $f0 $previous_y $finger_y
            half_rect $diff $side $f0 [lindex $finger_y 0] $f1 [lindex $finger_y 1]
            set previous_end $f1
            set previous_y $finger_y
        }
        half_rect $diff $side $previous_end {*}[lrange $finger_y 0 0] [dict get $row end] [lindex $finger_y 1]

        # AP contact and the contacts of the fingers
        set ap_u [dict get $row ap]
        half_contact $contact $side $ap_u {*}[wider $span_y $input_y]
        set rail_x {}
        set stack_x {}
        foreach item [dict get $row contacts] {
            lassign $item u node
            half_contact $contact $side $u {*}$finger_y
            lappend ${node}_x [half_x $side $u]
        }
        dict set ::contacts $side $kind rail $rail_x
        dict set ::contacts $side $kind stack $stack_x
        dict set ::contacts $side $kind ap [half_x $side $ap_u]
    }

    # GATES
    # Tune nfet gate down to the TUNE track, tune pfet gate down into the gap
    # where its VSS tie runs
    lassign [dict get $row_n tune] t0 t1 wt
    half_rect poly $side $t0 [expr {$tune_y - 0.165}] $t1 [expr {$n_top + $endcap}]
    set x [half_x $side [expr {($t0 + $t1) / 2.0}]]
    poly_contact $x $tune_y y
    li_m2 $x $tune_y

    lassign [dict get $row_p tune] t0 t1 wt
    # Below its end cap the gate narrows to 0.15 on the output side on its way
    # to the tie, to clear the INP gate
    half_rect poly $side $t0 [expr {$p_bottom - $endcap}] $t1 [expr {$p_bottom + $wt + $endcap}]
    half_rect poly $side $t0 [expr {$vss_line_y - 0.165}] [expr {$t0 + 0.15}] [expr {$p_bottom - $endcap}]
    half_rect poly $side [expr {$tie_u - 0.135}] [expr {$vss_line_y - 0.165}] [expr {max($t0 + 0.15, $tie_u + 0.135)}] \
        [expr {$vss_line_y + 0.165}]
    poly_contact [half_x $side $tie_u] $vss_line_y y
    dict set ::vss_ties $side [half_x $side $tie_u]

    # The INP gate is one poly from the nfet to the pfet, with a jog where the
    # two rows put it at different offsets
    lassign [dict get $row_n input] n0 n1 wi_n
    lassign [dict get $row_p input] p0 p1 wi_p
    set jog_y [expr {$pin_y + 0.165}]
    half_rect poly $side $n0 [expr {$n_top - $wi_n - $endcap}] $n1 $jog_y
    half_rect poly $side $p0 $jog_y $p1 [expr {$p_bottom + $wi_p + $endcap}]
    half_rect poly $side [expr {min($n0, $p0)}] [expr {$jog_y - 0.15}] [expr {max($n1, $p1)}] $jog_y
    half_rect poly $side [expr {($n0 + $n1) / 2.0}] [expr {$pin_y - 0.165}] $pad_u [expr {$pin_y + 0.165}]
    set x [half_x $side $pad_u]
    poly_contact $x $pin_y y
    li_via $x $pin_y
    m1_via $x $pin_y
    pin $input metal2 [expr {$x - 0.16}] [expr {$pin_y - 0.16}] [expr {$x + 0.16}] [expr {$pin_y + 0.16}] \
        $ports_vcro_stage

    # Enable gates joined by a poly bar outside each row
    foreach kind {n p} track_y [list $en_y $enb_y] {
        set row [set row_$kind]
        set we [dict get $row finger_w]
        set fingers [dict get $row fingers]
        set first [lindex $fingers 0 0]
        set last [lindex $fingers end 1]
        if {$kind eq "n"} {
            set edge [expr {$n_top - $we}]
            set bar [list [expr {$edge - $endcap - 0.2}] [expr {$edge - $endcap}]]
        } else {
            set edge [expr {$p_bottom + $we}]
            set bar [list [expr {$edge + $endcap}] [expr {$edge + $endcap + 0.2}]]
        }
        foreach finger $fingers {
            lassign $finger f0 f1
            if {$kind eq "n"} {
                half_rect poly $side $f0 [lindex $bar 0] $f1 [expr {$n_top + $endcap}]
            } else {
                half_rect poly $side $f0 [expr {$p_bottom - $endcap}] $f1 [lindex $bar 1]
            }
        }
        # The bar runs on past the row's end, where its contact clears every
        # contact column of the row
        set u [expr {[dict get $row end] + 0.3}]
        half_rect poly $side $first {*}[lrange $bar 0 0] [expr {$u + 0.135}] [lindex $bar 1]
        if {$kind eq "n"} {
            half_rect poly $side [expr {$u - 0.135}] [expr {$track_y - 0.165}] [expr {$u + 0.135}] [lindex $bar 1]
        } else {
            half_rect poly $side [expr {$u - 0.135}] [lindex $bar 0] [expr {$u + 0.135}] [expr {$track_y + 0.165}]
        }
        set x [half_x $side $u]
        poly_contact $x $track_y y
        li_m2 $x $track_y
    }
}


proc wider {a b} {
    if {[lindex $a 1] - [lindex $a 0] > [lindex $b 1] - [lindex $b 0]} {
        return $a
    }
    return $b
}

# Diffusion between two gates at u0 and u1 whose channels span y ranges a and b.
# The common part is full width, and the part that only the wider channel has
# is pulled back 0.075 from the narrower gate.
proc paint_gap {diff side u0 u1 a b} {
    set lo [expr {max([lindex $a 0], [lindex $b 0])}]
    set hi [expr {min([lindex $a 1], [lindex $b 1])}]
    half_rect $diff $side $u0 $lo $u1 $hi
    set all_lo [expr {min([lindex $a 0], [lindex $b 0])}]
    set all_hi [expr {max([lindex $a 1], [lindex $b 1])}]
    set a_wider [expr {[lindex $a 1] - [lindex $a 0] > [lindex $b 1] - [lindex $b 0]}]
    if {$a_wider} {
        set v0 $u0
        set v1 [expr {$u1 - 0.075}]
    } else {
        set v0 [expr {$u0 + 0.075}]
        set v1 $u1
    }
    if {$all_lo < $lo} {
        half_rect $diff $side $v0 $all_lo $v1 $lo
    }
    if {$all_hi > $hi} {
        half_rect $diff $side $v0 $hi $v1 $all_hi
    }
}

proc half_contact {contact side u y0 y1} {
    diff_contact $contact [half_x $side $u] [expr {$y0 + 0.06}] [expr {$y1 - 0.06}]
}


# SUPPLIES, STACK NODES AND AP OF ONE HALF
# Rail contacts run on li to their rail across the gate bar. The stack
# contacts (PDP, PUP) are joined on metal1 over the row.
proc half_wiring {side} {
    global n_top p_bottom vdd_y ap_line_y floor_bottom floor_top floor_tie_y endcap
    side_values $side
    foreach kind {n p} {
        set row [set row_$kind]
        set we [dict get $row finger_w]
        if {$kind eq "n"} {
            set row_y [list [expr {$n_top - $we}] $n_top]
            set bar_y [expr {$n_top - 0.2}]
        } else {
            set row_y [list $p_bottom [expr {$p_bottom + $we}]]
            set bar_y [expr {$p_bottom + 0.2}]
        }
        foreach x [dict get $::contacts $side $kind rail] {
            if {$kind eq "n"} {
                rect li [expr {$x - 0.085}] 0.155 [expr {$x + 0.085}] [lindex $row_y 1]
            } else {
                rect li [expr {$x - 0.085}] [lindex $row_y 0] [expr {$x + 0.085}] $vdd_y
            }
        }
        set stack [dict get $::contacts $side $kind stack]
        if {[llength $stack] < 2} {
            continue
        }
        foreach x $stack {
            li_via $x $bar_y
        }
        set x0 [expr {[tcl::mathfunc::min {*}$stack] - 0.115}]
        set x1 [expr {[tcl::mathfunc::max {*}$stack] + 0.115}]
        rect metal1 $x0 [expr {$bar_y - 0.145}] $x1 [expr {$bar_y + 0.145}]
    }

    # AP joins its two contacts on li across the gap
    set xn [dict get $::contacts $side n ap]
    set xp [dict get $::contacts $side p ap]
    set xg [half_x $side $ap_gap_u]
    rect li [expr {min($xn, $xg) - 0.085}] [expr {$n_top - 0.2}] [expr {max($xn, $xg) + 0.085}] $n_top
    set joint_y [expr {$p_bottom - 0.275}]
    rect li [expr {$xg - 0.085}] [expr {$n_top - 0.2}] [expr {$xg + 0.085}] [expr {$joint_y + 0.085}]
    rect li [expr {min($xp, $xg) - 0.085}] [expr {$joint_y - 0.085}] [expr {max($xp, $xg) + 0.085}] \
        [expr {$joint_y + 0.085}]
    rect li [expr {$xp - 0.085}] [expr {$joint_y - 0.085}] [expr {$xp + 0.085}] $p_bottom

    # FLOOR NFET
    set out_x [half_x $side $floor_out_u]
    set ap_x [half_x $side $floor_ap_u]
    half_rect ndiff $side [expr {$floor_out_u - 0.145}] $floor_bottom [expr {$floor_ap_u + 0.145}] $floor_top
    half_rect poly $side $floor_gate_u0 [expr {$floor_bottom - $endcap}] $floor_gate_u1 [expr {$floor_top + $endcap}]
    foreach x [list $out_x $ap_x] {
        diff_contact ndiffc $x [expr {$floor_bottom + 0.06}] [expr {$floor_top - 0.06}]
    }

    # Floor AP on li under the device to the AP line
    rect li [expr {$ap_x - 0.085}] [expr {$ap_line_y - 0.085}] [expr {$ap_x + 0.085}] $floor_bottom
    rect li [expr {min($ap_x, $xg) - 0.085}] [expr {$ap_line_y - 0.085}] [expr {max($ap_x, $xg) + 0.085}] \
        [expr {$ap_line_y + 0.085}]

    # Floor output on metal1 to the output strap
    set floor_y [expr {($floor_bottom + $floor_top) / 2.0}]
    li_via $out_x $floor_y
    set strap_x [half_x $side 0]
    rect metal1 [expr {min($out_x, $strap_x) - 0.115}] [expr {$floor_y - 0.115}] \
        [expr {max($out_x, $strap_x) + 0.115}] [expr {$floor_y + 0.115}]

    # Floor gate tied to the nearest VDD contact of the enable pfets, on li
    # along the tie row and up into the pfet row
    set vdd_contacts [dict get $::contacts $side p rail]
    set tie_x [half_x $side [expr {($floor_gate_u0 + $floor_gate_u1) / 2.0}]]
    set best [lindex $vdd_contacts 0]
    foreach x $vdd_contacts {
        if {abs($x - $tie_x) < abs($best - $tie_x)} {
            set best $x
        }
    }
    half_rect poly $side $floor_gate_u0 $floor_top $floor_gate_u1 [expr {$floor_tie_y + 0.165}]
    rect poly [expr {$tie_x - 0.135}] [expr {$floor_tie_y - 0.165}] [expr {$tie_x + 0.135}] [expr {$floor_tie_y + 0.165}]
    poly_contact $tie_x $floor_tie_y x
    rect li [expr {min($tie_x, $best) - 0.085}] [expr {$floor_tie_y - 0.085}] [expr {max($tie_x, $best) + 0.085}] \
        [expr {$floor_tie_y + 0.085}]
    rect li [expr {$best - 0.085}] $floor_tie_y [expr {$best + 0.085}] $p_bottom
}

half P INP OUTN
half N INN OUTP
half_wiring P
half_wiring N

# LATCH ROWS
set n_span [list [expr {$n_top - $tune_n_w}] $n_top]
set p_span [list $p_bottom [expr {$p_bottom + $tune_p_w}]]
proc n_y {w} {
    return [list [expr {$::n_top - $w}] $::n_top]
}
proc p_y {w} {
    return [list $::p_bottom [expr {$::p_bottom + $w}]]
}

# Diffusion between gate edges x0 and x1, the gates' channels spanning a and b
proc gap_abs {diff x0 x1 a b} {
    set lo [expr {max([lindex $a 0], [lindex $b 0])}]
    set hi [expr {min([lindex $a 1], [lindex $b 1])}]
    rect $diff $x0 $lo $x1 $hi
    set all_lo [expr {min([lindex $a 0], [lindex $b 0])}]
    set all_hi [expr {max([lindex $a 1], [lindex $b 1])}]
    if {[lindex $a 1] - [lindex $a 0] > [lindex $b 1] - [lindex $b 0]} {
        set v0 $x0
        set v1 [expr {$x1 - 0.075}]
    } else {
        set v0 [expr {$x0 + 0.075}]
        set v1 $x1
    }
    if {$all_lo < $lo} {
        rect $diff $v0 $all_lo $v1 $lo
    }
    if {$all_hi > $hi} {
        rect $diff $v0 $hi $v1 $all_hi
    }
}

# Shared gate through the gap, ln wide over the nfet and lp over the pfet.
# Each keeps its width through its end cap, and between the end caps the poly
# runs at the narrower width to keep the gap's poly off the node.
proc shared_gate {x ln lp} {
    set narrow [expr {min($ln, $lp) / 2.0}]
    set y0 [expr {$::n_top + $::endcap}]
    set y1 [expr {$::p_bottom - $::endcap}]
    rect poly [expr {$x - $ln / 2.0}] [expr {$::n_top - 0.01}] [expr {$x + $ln / 2.0}] $y0
    rect poly [expr {$x - $narrow}] [expr {$y0 - 0.01}] [expr {$x + $narrow}] [expr {$y1 + 0.01}]
    rect poly [expr {$x - $lp / 2.0}] $y1 [expr {$x + $lp / 2.0}] [expr {$::p_bottom + 0.01}]
}

proc span_of {a b} {
    return [list [expr {min([lindex $a 0], [lindex $b 0])}] [expr {max([lindex $a 1], [lindex $b 1])}]]
}

proc column {contact x span} {
    diff_contact $contact $x [expr {[lindex $span 0] + 0.06}] [expr {[lindex $span 1] - 0.06}]
}


# nfet row: OUTN, data, MID, reset, VSS, inverter, OUTP
set data_n_y [n_y $nand_data_n_w]
set reset_n_y [n_y $nand_reset_n_w]
set inv_n_y [n_y $latch_inv_n_w]
set d0 [expr {$data_x - $nand_data_n_l / 2.0}]
set d1 [expr {$data_x + $nand_data_n_l / 2.0}]
set r0 [expr {$reset_x - $nand_reset_n_l / 2.0}]
set r1 [expr {$reset_x + $nand_reset_n_l / 2.0}]
set i0 [expr {$inverter_x - $latch_inv_n_l / 2.0}]
set i1 [expr {$inverter_x + $latch_inv_n_l / 2.0}]
gap_abs ndiff [expr {$x_outn - $geo(P,tune_n)}] $d0 $n_span $data_n_y
rect ndiff $d0 {*}[lrange $data_n_y 0 0] $d1 [lindex $data_n_y 1]
gap_abs ndiff $d1 $r0 $data_n_y $reset_n_y
rect ndiff $r0 {*}[lrange $reset_n_y 0 0] $r1 [lindex $reset_n_y 1]
gap_abs ndiff $r1 $i0 $reset_n_y $inv_n_y
rect ndiff $i0 {*}[lrange $inv_n_y 0 0] $i1 [lindex $inv_n_y 1]
gap_abs ndiff $i1 [expr {$x_outp + $geo(N,tune_n)}] $inv_n_y $n_span
column ndiffc $x_outn [span_of $n_span $data_n_y]
column ndiffc $x_outp [span_of $n_span $inv_n_y]
if {$latch_inv_n_w >= $nand_reset_n_w} {
    set vss_x [expr {$i0 - 0.14}]
} else {
    set vss_x [expr {$i0 - 0.2}]
}
set vss_x [expr {max($vss_x, $reset_x + 0.34)}]
column ndiffc $vss_x [span_of $reset_n_y $inv_n_y]

# pfet row: OUTN, data, VDD, reset, OUTN, a break, VDD, inverter, OUTP
set data_p_y [p_y $nand_data_p_w]
set reset_p_y [p_y $nand_reset_p_w]
set inv_p_y [p_y $latch_inv_p_w]
set pd0 [expr {$data_x - $nand_data_p_l / 2.0}]
set pd1 [expr {$data_x + $nand_data_p_l / 2.0}]
set pr0 [expr {$reset_x - $nand_reset_p_l / 2.0}]
set pr1 [expr {$reset_x + $nand_reset_p_l / 2.0}]
set pi0 [expr {$inverter_x - $latch_inv_p_l / 2.0}]
set pi1 [expr {$inverter_x + $latch_inv_p_l / 2.0}]
gap_abs pdiff [expr {$x_outn - $geo(P,tune_p)}] $pd0 $p_span $data_p_y
rect pdiff $pd0 {*}[lrange $data_p_y 0 0] $pd1 [lindex $data_p_y 1]
gap_abs pdiff $pd1 $pr0 $data_p_y $reset_p_y
rect pdiff $pr0 {*}[lrange $reset_p_y 0 0] $pr1 [lindex $reset_p_y 1]
rect pdiff $pr1 {*}[lrange $reset_p_y 0 0] [expr {$pr1 + $row_end}] [lindex $reset_p_y 1]
rect pdiff [expr {$pi0 - $row_end}] {*}[lrange $inv_p_y 0 0] $pi0 [lindex $inv_p_y 1]
rect pdiff $pi0 {*}[lrange $inv_p_y 0 0] $pi1 [lindex $inv_p_y 1]
gap_abs pdiff $pi1 [expr {$x_outp + $geo(N,tune_p)}] $inv_p_y $p_span
column pdiffc $x_outn [span_of $p_span $data_p_y]
column pdiffc $x_outp [span_of $p_span $inv_p_y]
if {$nand_data_p_w >= $nand_reset_p_w} {
    set vdd_x [expr {$pd1 + [contact_offset_from $nand_data_p_w $nand_reset_p_w]}]
} else {
    set vdd_x [expr {$pr0 - [contact_offset_from $nand_reset_p_w $nand_data_p_w]}]
}
column pdiffc $vdd_x [span_of $data_p_y $reset_p_y]
set outn2_x [expr {$pr1 + 0.14}]
column pdiffc $outn2_x $reset_p_y
set vdd2_x [expr {$pi0 - 0.14}]
column pdiffc $vdd2_x $inv_p_y

# Latch gates run through the gap from row to row. R is taken down to its
# track under the nfet.
foreach {x ln lp wn wp} [list $data_x $nand_data_n_l $nand_data_p_l $nand_data_n_w $nand_data_p_w \
                             $inverter_x $latch_inv_n_l $latch_inv_p_l $latch_inv_n_w $latch_inv_p_w] {
    rect poly [expr {$x - $ln / 2.0}] [expr {$n_top - $wn - $endcap}] [expr {$x + $ln / 2.0}] $n_top
    shared_gate $x $ln $lp
    rect poly [expr {$x - $lp / 2.0}] $p_bottom [expr {$x + $lp / 2.0}] [expr {$p_bottom + $wp + $endcap}]
}
rect poly $r0 [expr {$reset_y - 0.165}] $r1 $n_top
shared_gate $reset_x $nand_reset_n_l $nand_reset_p_l
rect poly $pr0 $p_bottom $pr1 [expr {$p_bottom + $nand_reset_p_w + $endcap}]
poly_contact $reset_x $reset_y y
li_m2 $reset_x $reset_y

# Latch supplies
rect li [expr {$vss_x - 0.085}] 0.155 [expr {$vss_x + 0.085}] [expr {$vss_line_y + 0.085}]
foreach x [list $vdd_x $vdd2_x] {
    rect li [expr {$x - 0.085}] $p_bottom [expr {$x + 0.085}] $vdd_y
}

# GAP LINES
# VSS ties of both tune pfets, OUTP to the data gate and OUTN to the inverter
# gate, each on li across the latch gates
set tie_p [dict get $vss_ties P]
set tie_n [dict get $vss_ties N]
rect li [expr {$tie_p - 0.085}] [expr {$vss_line_y - 0.085}] [expr {$tie_n + 0.085}] [expr {$vss_line_y + 0.085}]

poly_contact $data_x $outp_line_y x
rect li $data_x [expr {$outp_line_y - 0.085}] [expr {$x_outp + 0.085}] [expr {$outp_line_y + 0.085}]
li_via $x_outp $outp_line_y

poly_contact $inverter_x $outn_line_y x
rect li [expr {$x_outn - 0.085}] [expr {$outn_line_y - 0.085}] $inverter_x [expr {$outn_line_y + 0.085}]
li_via $x_outn $outn_line_y
rect li [expr {$outn2_x - 0.085}] $outn_line_y [expr {$outn2_x + 0.085}] [expr {$p_bottom + 0.2}]

# OUTPUT STRAPS
# Each output joins its two contacts on metal1 across the gap and leaves the
# cell through one via to a metal2 pin
foreach {name x} [list OUTN $x_outn OUTP $x_outp] {
    li_via $x [expr {$n_top - 0.145}]
    li_via $x [expr {$p_bottom + 0.145}]
    rect metal1 [expr {$x - 0.115}] [expr {$n_top - 0.29}] [expr {$x + 0.115}] [expr {$p_bottom + 0.29}]
    m1_via $x $pin_y
    pin $name metal2 [expr {$x - 0.16}] [expr {$pin_y - 0.16}] [expr {$x + 0.16}] [expr {$pin_y + 0.16}] \
        $ports_vcro_stage
}

finish vcro_stage $cell_width $cell_height
