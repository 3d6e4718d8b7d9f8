source build/layout/params.tcl
source layout/draw.tcl

# SIZES THE DRAWING TAKES
foreach device $stage_devices {
    if {[set ${device}_m] != 1} {
        error "vcro_stage: $device is drawn with m = 1"
    }
    if {$device ni {enable_p enable_n} && [set ${device}_nf] != 1} {
        error "vcro_stage: $device is drawn as one finger"
    }
}
foreach {input enable} {input_p enable_p input_n enable_n} {
    set finger [expr {[set ${enable}_w] / [set ${enable}_nf]}]
    if {abs($finger - [set ${input}_w]) > 0.001} {
        error "vcro_stage: each finger of $enable shares a diffusion with $input and must be as wide\
            ([format %.3f $finger] um against [set ${input}_w] um)"
    }
}
foreach {a b} {input_n input_p tune_n tune_p nand_data_n nand_data_p nand_reset_n nand_reset_p} {
    if {[set ${a}_l] != [set ${b}_l]} {
        error "vcro_stage: $a and $b share one gate column and must be equally long"
    }
}
foreach {a b} {nand_data_n nand_reset_n nand_data_n latch_inv_n nand_data_n tune_floor_n
               nand_data_p nand_reset_p nand_data_p latch_inv_p} {
    if {[set ${a}_w] != [set ${b}_w]} {
        error "vcro_stage: $a and $b share one diffusion and must be equally wide"
    }
}

load vcro_stage
cellname delete vcro_stage
load vcro_stage

# FLOORPLAN
# Half P (INP to OUTN) sits on the left, half N mirrored on the right and the
# latch between them. From the cell edge inwards each half has its enable
# fingers, the input device on the last enable contact, the tune element and
# the floor nfet, whose Y contact is the latch's own OUTN or OUTP contact.
set enable_n_pitch [expr {2 * [contact_offset $enable_n_l $enable_n_nf]}]
set enable_p_pitch [expr {2 * [contact_offset $enable_p_l $enable_p_nf]}]
set input_offset [contact_offset $input_n_l]
set input_x [expr {0.38 + max($enable_n_nf * $enable_n_pitch, $enable_p_nf * $enable_p_pitch) + $input_offset}]
set stack_x [expr {$input_x - $input_offset}]       ;# PDN and PUP
set node_x [expr {$input_x + $input_offset}]        ;# AP and AN
set inp_via_x [expr {$stack_x - min($enable_n_pitch, $enable_p_pitch) / 2.0}]

set tune_offset [contact_offset $tune_n_l]
set tune_a_x [expr {$node_x + 0.56}]
set tune_x [expr {$tune_a_x + $tune_offset}]
set tune_y_x [expr {$tune_x + $tune_offset}]
set tune_via_x [expr {$tune_y_x + 0.53}]
set floor_offset [contact_offset $tune_floor_n_l]
set floor_a_x [expr {$tune_y_x + 0.56}]
set floor_x [expr {$floor_a_x + $floor_offset}]

set outn_x [expr {$floor_x + $floor_offset}]
set data_x [expr {$outn_x + [contact_offset $nand_data_n_l]}]
set mid_x [expr {$data_x + [contact_offset $nand_data_n_l]}]
set reset_x [expr {$mid_x + [contact_offset $nand_reset_n_l]}]
set latch_rail_x [expr {$reset_x + [contact_offset $nand_reset_n_l]}]
set inverter_n_x [expr {$latch_rail_x + [contact_offset $latch_inv_n_l]}]
set inverter_p_x [expr {$latch_rail_x + [contact_offset $latch_inv_p_l]}]
set outp_n_x [expr {$inverter_n_x + [contact_offset $latch_inv_n_l]}]
set outp_p_x [expr {$inverter_p_x + [contact_offset $latch_inv_p_l]}]
set cell_width [expr {$outn_x + $outp_n_x}]

# Between the rows lie the PDN and PUP bars, the INP gate contact and via
# between them, and the gate contacts that the generator gives some enable
# fingers on that side. Where the finger beside the input device has one, the
# INP contact and the gap move up so that the two poly pads clear by 0.14 um.
set n_bottom 1.1
set stack_n_top [expr {$n_bottom + $input_n_w}]
set n_top [expr {$n_bottom + max($input_n_w, $tune_n_w, $nand_data_n_w)}]
set inp_rise [expr {[end_contact $enable_n_nf $enable_n_l top] ? 0.75 : 0.67}]
set gap [expr {$inp_rise + ([end_contact $enable_p_nf $enable_p_l bottom] ? 0.79 : 0.67)}]
set inp_gate_y [expr {$n_top + $inp_rise}]
set well_bottom [expr {round(($n_top + $gap / 2.0) * 200.0) / 200.0}]
set p_bottom [expr {$n_top + $gap}]
set stack_p_top [expr {$p_bottom + $input_p_w}]
set p_top [expr {$p_bottom + max($input_p_w, $tune_p_w, $nand_data_p_w)}]
set tune_n_top [expr {$n_bottom + $tune_n_w}]
set tune_p_top [expr {$p_bottom + $tune_p_w}]

# RAILS AND TRACKS
set vss_tap_y 0.24
set en_y [expr {$n_bottom - 0.3}]
set tune_track_y [expr {$en_y + 0.46}]
set reset_track_y [expr {$tune_track_y + 0.46}]
set enb_y [expr {$stack_p_top + 0.32}]
set vdd_tap_y [expr {$p_top + 0.88}]
set cell_height [expr {$p_top + 1.28}]
set pin_bottom [expr {max($n_top - 0.6, $reset_track_y + 0.3)}]
set pin_top [expr {$enb_y - 0.3}]

proc mirror {side x} {
    global cell_width
    if {$side eq "P"} { return $x }
    return [expr {$cell_width - $x}]
}

# Rectangle given in half P's coordinates
proc mrect {layer side x0 y0 x1 y1} {
    set x0 [mirror $side $x0]
    set x1 [mirror $side $x1]
    rect $layer [expr {min($x0, $x1)}] $y0 [expr {max($x0, $x1)}] $y1
}

# Contact column with mcon over its diffusion and a metal1 strap from y0 to y1
proc strap {side x bottom top y0 y1} {
    mrect mcon $side [expr {$x - 0.085}] [expr {$bottom + 0.06}] [expr {$x + 0.085}] [expr {$top - 0.06}]
    mrect metal1 $side [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

rect metal1 0 0 $cell_width 0.48
rect psubdiff 0.18 [expr {$vss_tap_y - 0.205}] [expr {$cell_width - 0.18}] [expr {$vss_tap_y + 0.205}]
rect li 0 [expr {$vss_tap_y - 0.085}] $cell_width [expr {$vss_tap_y + 0.085}]
rect psubdiffcont 0.3 [expr {$vss_tap_y - 0.085}] [expr {$cell_width - 0.3}] [expr {$vss_tap_y + 0.085}]
rect mcon 0.3 [expr {$vss_tap_y - 0.085}] [expr {$cell_width - 0.3}] [expr {$vss_tap_y + 0.085}]

rect nwell 0 $well_bottom $cell_width $cell_height
rect metal1 0 [expr {$vdd_tap_y - 0.24}] $cell_width [expr {$vdd_tap_y + 0.24}]
rect nsubdiff 0.18 [expr {$vdd_tap_y - 0.205}] [expr {$cell_width - 0.18}] [expr {$vdd_tap_y + 0.205}]
rect li 0 [expr {$vdd_tap_y - 0.085}] $cell_width [expr {$vdd_tap_y + 0.085}]
rect nsubdiffcont 0.3 [expr {$vdd_tap_y - 0.085}] [expr {$cell_width - 0.3}] [expr {$vdd_tap_y + 0.085}]
rect mcon 0.3 [expr {$vdd_tap_y - 0.085}] [expr {$cell_width - 0.3}] [expr {$vdd_tap_y + 0.085}]

foreach {track y} [list EN $en_y TUNE $tune_track_y R $reset_track_y ENB $enb_y] {
    pin $track metal2 0 [expr {$y - 0.16}] $cell_width [expr {$y + 0.16}] $ports_vcro_stage
}
pin VSS metal1 0 0 $cell_width 0.48 $ports_vcro_stage
pin VDD metal1 0 [expr {$vdd_tap_y - 0.24}] $cell_width [expr {$vdd_tap_y + 0.24}] $ports_vcro_stage

# TUNE ELEMENT
# The A contacts take no mcon, since the VSS strap of the pfet gate tie runs
# over them on metal1. The floor nfet lies along the top of the nfet row
# beside the tune nfet, its Y being the latch contact, and its A reaches the
# tune nfet's A on li just above the row, where Y crosses on metal1 only.
proc vcro_tune {side output} {
    global tune_n_w tune_n_l tune_p_w tune_p_l tune_floor_n_w tune_floor_n_l tune_x tune_a_x tune_y_x \
        tune_via_x floor_a_x floor_x outn_x n_bottom n_top p_bottom tune_n_top tune_p_top gap \
        en_y tune_track_y vdd_tap_y pin_bottom pin_top ports_vcro_stage
    set half_l [expr {$tune_n_l / 2.0}]

    device tune_n_$side nfet_01v8 $tune_n_w $tune_n_l [mirror $side $tune_x] [expr {$n_bottom + $tune_n_w / 2.0}]
    device tune_p_$side pfet_01v8 $tune_p_w $tune_p_l [mirror $side $tune_x] [expr {$p_bottom + $tune_p_w / 2.0}]
    device tune_floor_n_$side nfet_01v8 $tune_floor_n_w $tune_floor_n_l [mirror $side $floor_x] \
        [expr {$n_top - $tune_floor_n_w / 2.0}]

    # TUNE gate, taken sideways to its own via stack clear of Y
    mrect poly $side [expr {$tune_x - $half_l}] $en_y [expr {$tune_x + $half_l}] $n_bottom
    poly_contact [mirror $side $tune_x] $en_y x
    mrect li $side $tune_x [expr {$en_y - 0.085}] [expr {$tune_via_x + 0.085}] [expr {$en_y + 0.085}]
    li_via [mirror $side $tune_via_x] $en_y
    mrect metal1 $side [expr {$tune_via_x - 0.16}] [expr {$en_y - 0.16}] [expr {$tune_via_x + 0.16}] [expr {$tune_track_y + 0.16}]
    m1_via [mirror $side $tune_via_x] $tune_track_y

    # tune pfet gate tied to VSS on metal1 down to the rail. The strap is
    # drawn at the minimum width because it runs over A all the way.
    set tie_y [expr {$tune_p_top + 0.32}]
    mrect poly $side [expr {$tune_x - $half_l}] $tune_p_top [expr {$tune_x + $half_l}] $tie_y
    poly_contact [mirror $side $tune_x] $tie_y x
    mrect li $side [expr {$tune_a_x - 0.085}] [expr {$tie_y - 0.085}] $tune_x [expr {$tie_y + 0.085}]
    li_via [mirror $side $tune_a_x] $tie_y
    mrect metal1 $side [expr {$tune_a_x - 0.07}] 0 [expr {$tune_a_x + 0.07}] [expr {$tie_y + 0.145}]

    # Y, the tune nfet and pfet joined on metal1 and taken to the latch
    strap $side $tune_y_x $n_bottom $tune_n_top $n_bottom $tune_p_top
    mrect mcon $side [expr {$tune_y_x - 0.085}] [expr {$p_bottom + 0.06}] [expr {$tune_y_x + 0.085}] [expr {$tune_p_top - 0.06}]
    set latch_y [expr {$n_top - $tune_floor_n_w / 2.0}]
    mrect metal1 $side [expr {$tune_y_x - 0.115}] [expr {$latch_y - 0.115}] [expr {$outn_x + 0.115}] [expr {$latch_y + 0.115}]
    m1_via [mirror $side $tune_y_x] [expr {$n_top + $gap / 2.0}]
    set x [mirror $side $tune_y_x]
    pin $output metal2 [expr {$x - 0.13}] $pin_bottom [expr {$x + 0.13}] $pin_top $ports_vcro_stage

    # floor A on li between the rows
    set a_y [expr {$n_top + 0.3}]
    mrect li $side [expr {$floor_a_x - 0.085}] $n_top [expr {$floor_a_x + 0.085}] [expr {$a_y + 0.085}]
    mrect li $side [expr {$tune_a_x - 0.085}] [expr {$a_y - 0.085}] [expr {$floor_a_x + 0.085}] [expr {$a_y + 0.085}]
    mrect li $side [expr {$tune_a_x - 0.085}] $tune_n_top [expr {$tune_a_x + 0.085}] [expr {$a_y + 0.085}]

    # floor gate on li up to the VDD tap
    set gate_y [expr {$n_top + 0.3}]
    mrect poly $side [expr {$floor_x - 0.135}] $n_top [expr {$floor_x + 0.135}] $gate_y
    poly_contact [mirror $side $floor_x] $gate_y y
    mrect li $side [expr {$floor_x - 0.085}] $gate_y [expr {$floor_x + 0.085}] $vdd_tap_y
}

# CLOCKED INVERTER, ONE HALF
# Half N flips its enable devices, so that the gate contacts which the
# generator alternates along the fingers are mirrored with the rest.
proc half {side input output} {
    global input_n_w input_n_l input_p_w input_p_l enable_n_w enable_n_l enable_n_nf enable_p_w enable_p_l \
        enable_p_nf tune_n_w tune_p_w enable_n_pitch enable_p_pitch input_x stack_x node_x inp_via_x tune_a_x \
        n_bottom n_top stack_n_top p_bottom stack_p_top inp_gate_y en_y enb_y vdd_tap_y pin_bottom pin_top \
        ports_vcro_stage
    set flip [expr {$side eq "N"}]
    set stack_n_y [expr {$n_bottom + $input_n_w / 2.0}]
    set stack_p_y [expr {$p_bottom + $input_p_w / 2.0}]
    set n_center [expr {$stack_x - $enable_n_nf * $enable_n_pitch / 2.0}]
    set p_center [expr {$stack_x - $enable_p_nf * $enable_p_pitch / 2.0}]

    device enable_n_$side nfet_01v8 [expr {$enable_n_w / $enable_n_nf}] $enable_n_l [mirror $side $n_center] \
        $stack_n_y $enable_n_nf $flip
    device input_n_$side nfet_01v8 $input_n_w $input_n_l [mirror $side $input_x] $stack_n_y
    device enable_p_$side pfet_01v8 [expr {$enable_p_w / $enable_p_nf}] $enable_p_l [mirror $side $p_center] \
        $stack_p_y $enable_p_nf $flip
    device input_p_$side pfet_01v8 $input_p_w $input_p_l [mirror $side $input_x] $stack_p_y

    # nfet row: VSS straps down to the rail, PDN straps up to a bar above the row
    for {set k 0} {$k <= $enable_n_nf} {incr k} {
        set x [expr {$stack_x - $k * $enable_n_pitch}]
        if {$k % 2} {
            strap $side $x $n_bottom $stack_n_top 0 $stack_n_top
        } else {
            strap $side $x $n_bottom $stack_n_top $n_bottom [expr {$n_top + 0.37}]
            set pdn_end $x
        }
    }
    mrect metal1 $side [expr {$pdn_end - 0.115}] [expr {$n_top + 0.14}] [expr {$stack_x + 0.115}] [expr {$n_top + 0.37}]

    # pfet row: VDD straps up to the rail, PUP straps down to a bar below the row
    for {set k 0} {$k <= $enable_p_nf} {incr k} {
        set x [expr {$stack_x - $k * $enable_p_pitch}]
        if {$k % 2} {
            strap $side $x $p_bottom $stack_p_top $p_bottom [expr {$vdd_tap_y + 0.24}]
        } else {
            strap $side $x $p_bottom $stack_p_top [expr {$p_bottom - 0.37}] $stack_p_top
            set pup_end $x
        }
    }
    mrect metal1 $side [expr {$pup_end - 0.115}] [expr {$p_bottom - 0.37}] [expr {$stack_x + 0.115}] [expr {$p_bottom - 0.14}]

    # EN below the nfet row and ENB above the pfet row. Poly bars join the
    # gates, li bars the gate contacts, and each takes its via over the shared
    # contact, which has no strap on that side.
    set n_pad [expr {[alternate_contacts $enable_n_nf $enable_n_l] ? 0.165 : max($enable_n_l / 2.0, 0.135)}]
    set first_n [expr {$stack_x - ($enable_n_nf - 0.5) * $enable_n_pitch}]
    set last_n [expr {$stack_x - $enable_n_pitch / 2.0}]
    mrect poly $side [expr {$first_n - $n_pad}] [expr {$n_bottom - 0.44}] [expr {$last_n + $n_pad}] [expr {$n_bottom - 0.11}]
    if {![alternate_contacts $enable_n_nf $enable_n_l]} {
        poly_contact [mirror $side $last_n] [expr {$n_bottom - 0.275}] x
    }
    mrect li $side [expr {$first_n - 0.165}] [expr {$n_bottom - 0.385}] [expr {$stack_x + 0.085}] [expr {$n_bottom - 0.19}]
    li_via [mirror $side $stack_x] $en_y
    m1_via [mirror $side $stack_x] $en_y
    set p_pad [expr {[alternate_contacts $enable_p_nf $enable_p_l] ? 0.165 : max($enable_p_l / 2.0, 0.135)}]
    set first_p [expr {$stack_x - ($enable_p_nf - 0.5) * $enable_p_pitch}]
    set last_p [expr {$stack_x - $enable_p_pitch / 2.0}]
    mrect poly $side [expr {$first_p - $p_pad}] [expr {$stack_p_top + 0.11}] [expr {$last_p + $p_pad}] [expr {$stack_p_top + 0.485}]
    if {![alternate_contacts $enable_p_nf $enable_p_l]} {
        poly_contact [mirror $side $last_p] $enb_y x
    }
    mrect li $side [expr {$first_p - 0.165}] [expr {$stack_p_top + 0.235}] [expr {$stack_x + 0.085}] [expr {$stack_p_top + 0.405}]
    li_via [mirror $side $stack_x] $enb_y
    m1_via [mirror $side $stack_x] $enb_y

    # input gate, poly joined across the well edge, taken out on li to the pin
    mrect poly $side [expr {$input_x - $input_n_l / 2.0}] $stack_n_top [expr {$input_x + $input_n_l / 2.0}] $p_bottom
    poly_contact [mirror $side $input_x] $inp_gate_y x
    mrect li $side [expr {$inp_via_x - 0.085}] [expr {$inp_gate_y - 0.085}] $input_x [expr {$inp_gate_y + 0.085}]
    li_via [mirror $side $inp_via_x] $inp_gate_y
    m1_via [mirror $side $inp_via_x] $inp_gate_y
    set x [mirror $side $inp_via_x]
    pin $input metal2 [expr {$x - 0.13}] $pin_bottom [expr {$x + 0.13}] $pin_top $ports_vcro_stage

    # inverter output: metal1 joins the rows, a li plate joins the tune element
    # over the shorter of the two devices in each row
    strap $side $node_x $n_bottom $stack_n_top $n_bottom $stack_p_top
    mrect mcon $side [expr {$node_x - 0.085}] [expr {$p_bottom + 0.06}] [expr {$node_x + 0.085}] [expr {$stack_p_top - 0.06}]
    mrect li $side [expr {$node_x - 0.085}] [expr {$n_bottom - 0.02}] [expr {$tune_a_x + 0.085}] \
        [expr {$n_bottom + min($input_n_w, $tune_n_w) + 0.02}]
    mrect li $side [expr {$node_x - 0.085}] [expr {$p_bottom - 0.02}] [expr {$tune_a_x + 0.085}] \
        [expr {$p_bottom + min($input_p_w, $tune_p_w) + 0.02}]

    vcro_tune $side $output
}

half P INP OUTN
half N INN OUTP

# LATCH
# NAND2 (OUTP, R) driving OUTN and the inverter driving OUTP, each row one
# diffusion. The nfet row reads OUTN, MID, VSS, OUTP and the pfet row VDD,
# OUTN, VDD, OUTP, so the inverter's gates line up on their left edges. The
# nfets sit at the top of their row with the floor nfets, R is taken below
# them and OUTN and OUTP cross between the rows.
set latch_n_bottom [expr {$n_top - $nand_data_n_w}]
set latch_n_y [expr {$n_top - $nand_data_n_w / 2.0}]
set latch_p_y [expr {$p_bottom + $nand_data_p_w / 2.0}]
device nand_data_n nfet_01v8 $nand_data_n_w $nand_data_n_l $data_x $latch_n_y
device nand_reset_n nfet_01v8 $nand_reset_n_w $nand_reset_n_l $reset_x $latch_n_y
device latch_inv_n nfet_01v8 $latch_inv_n_w $latch_inv_n_l $inverter_n_x $latch_n_y
device nand_data_p pfet_01v8 $nand_data_p_w $nand_data_p_l $data_x $latch_p_y
device nand_reset_p pfet_01v8 $nand_reset_p_w $nand_reset_p_l $reset_x $latch_p_y
device latch_inv_p pfet_01v8 $latch_inv_p_w $latch_inv_p_l $inverter_p_x $latch_p_y

foreach {x l} [list $data_x $nand_data_n_l $reset_x $nand_reset_n_l] {
    rect poly [expr {$x - $l / 2.0}] $n_top [expr {$x + $l / 2.0}] $p_bottom
}
set inverter_gate_left [expr {$latch_rail_x + 0.145}]
set inverter_gate_x [expr {$inverter_gate_left + min($latch_inv_n_l, $latch_inv_p_l) / 2.0}]
rect poly $inverter_gate_left $n_top [expr {$inverter_gate_left + min($latch_inv_n_l, $latch_inv_p_l)}] $p_bottom

set reset_gate_y [expr {$latch_n_bottom - 0.52}]
set data_gate_y [expr {$n_top + 0.3}]
set inverter_gate_y [expr {$data_gate_y + 0.34}]
set jog_y [expr {$n_top + 0.3}]
if {$inverter_gate_y + 0.275 > $p_bottom} {
    error "vcro_stage: latch gate contacts do not fit between the rows"
}
if {$reset_gate_y - 0.145 < 0.48 + 0.14} {
    error "vcro_stage: the R contact does not fit below the latch nfets"
}

# R to its track, the contact moved under MID so that the VSS strap clears it
rect poly [expr {$reset_x - $nand_reset_n_l / 2.0}] [expr {$reset_gate_y - 0.165}] \
    [expr {$reset_x + $nand_reset_n_l / 2.0}] $latch_n_bottom
rect poly [expr {$mid_x - 0.135}] [expr {$reset_gate_y - 0.165}] [expr {$reset_x + $nand_reset_n_l / 2.0}] \
    [expr {$reset_gate_y + 0.165}]
poly_contact $mid_x $reset_gate_y y
li_via $mid_x $reset_gate_y
rect metal1 [expr {$mid_x - 0.115}] [expr {$reset_track_y - 0.16}] [expr {$mid_x + 0.115}] [expr {$reset_gate_y + 0.145}]
m1_via $mid_x $reset_track_y

# OUTN: NAND drains and the inverter gate
li_via $outn_x $latch_n_y
rect metal1 [expr {$outn_x - 0.115}] [expr {$latch_n_y - 0.145}] [expr {$outn_x + 0.115}] [expr {$jog_y + 0.115}]
rect metal1 [expr {$outn_x - 0.115}] [expr {$jog_y - 0.115}] [expr {$mid_x + 0.115}] [expr {$jog_y + 0.115}]
rect metal1 [expr {$mid_x - 0.115}] [expr {$jog_y - 0.115}] [expr {$mid_x + 0.115}] [expr {$latch_p_y + 0.145}]
li_via $mid_x $latch_p_y
poly_contact $inverter_gate_x $inverter_gate_y x
rect li [expr {$mid_x - 0.085}] [expr {$inverter_gate_y - 0.085}] $inverter_gate_x [expr {$inverter_gate_y + 0.085}]
li_via $mid_x $inverter_gate_y

# OUTP: inverter drains and the NAND data gate
li_via $outp_n_x $latch_n_y
li_via $outp_p_x $latch_p_y
rect metal1 [expr {min($outp_n_x, $outp_p_x) - 0.115}] [expr {$latch_n_y - 0.145}] \
    [expr {max($outp_n_x, $outp_p_x) + 0.115}] [expr {$latch_p_y + 0.145}]
poly_contact $data_x $data_gate_y x
rect li $data_x [expr {$data_gate_y - 0.085}] [expr {$outp_p_x + 0.085}] [expr {$data_gate_y + 0.085}]
li_via $outp_p_x $data_gate_y

# latch rails
rect li [expr {$latch_rail_x - 0.085}] $vss_tap_y [expr {$latch_rail_x + 0.085}] [expr {$latch_n_bottom + 0.1}]
foreach x [list $outn_x $latch_rail_x] {
    li_via $x $latch_p_y
    rect metal1 [expr {$x - 0.115}] [expr {$latch_p_y - 0.145}] [expr {$x + 0.115}] $vdd_tap_y
}

# OUTPUT
select top cell
puts [format "vcro_stage: %.2f x %.2f um" $cell_width $cell_height]
drc style drc(full)
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    incr errors [llength $boxes]
    puts "  $why: [llength $boxes] at [lrange $boxes 0 2]"
}
puts "vcro_stage: $errors magic DRC errors"

file mkdir build/gds
gds write build/gds/vcro_stage.gds
quit -noprompt
