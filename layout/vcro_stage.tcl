source build/layout/params.tcl
source layout/draw.tcl

foreach {a b} {input_p enable_p input_n enable_n nand_data_p nand_reset_p nand_data_n nand_reset_n} {
    if {[set ${a}_w] != [set ${b}_w]} {
        error "vcro_stage: $a and $b share one diffusion and must be equally wide"
    }
}
foreach device {input_p enable_p input_n enable_n tune_n tune_p nand_data_p nand_reset_p nand_data_n nand_reset_n latch_inv_p latch_inv_n} {
    if {[set ${device}_nf] != 1 || [set ${device}_m] != 1} {
        error "vcro_stage: $device is drawn as one finger"
    }
}

load vcro_stage
cellname delete vcro_stage
load vcro_stage

# FLOORPLAN
# Half P (INP to OUTN) sits on the left, half N mirrored on the right and
# the latch between them. Columns are on a 0.44 um gate pitch. Each stack has
# its enable device at the rail and its input device at the inverter output.
set cell_width 8.6
set input_x 1.04
set enable_x 0.6
set rail_contact_x 0.38
set node_contact_x 1.26
set tune_x 2.1
set tune_a_x 1.88
set tune_y_x 2.32
set tune_via_x 2.85

set n_bottom 1.1
set n_top [expr {$n_bottom + max($input_n_w, $tune_n_w, $nand_data_n_w, $latch_inv_n_w)}]
set well_bottom [expr {$n_top + 0.35}]
set p_bottom [expr {$n_top + 0.7}]
set p_top [expr {$p_bottom + max($input_p_w, $tune_p_w, $nand_data_p_w, $latch_inv_p_w)}]
set stack_n_top [expr {$n_bottom + $input_n_w}]
set stack_p_top [expr {$p_bottom + $input_p_w}]
set tune_p_top [expr {$p_bottom + $tune_p_w}]

# RAILS AND TRACKS
set vss_tap_y 0.24
set en_y [expr {$n_bottom - 0.3}]
set tune_track_y [expr {$en_y + 0.46}]
set reset_track_y [expr {$tune_track_y + 0.46}]
set enb_y [expr {$stack_p_top + 0.32}]
set vdd_tap_y [expr {$p_top + 0.88}]
set cell_height [expr {$p_top + 1.28}]
set input_gate_y [expr {round(($stack_n_top + $p_bottom) / 2.0 * 200.0) / 200.0}]
set pin_bottom [expr {$n_top - 0.6}]
set pin_top [expr {$enb_y - 0.3}]

proc mirror {side x} {
    global cell_width
    if {$side eq "P"} { return $x }
    return [expr {$cell_width - $x}]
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
# Give the A contacts no mcon, since the VSS strap of the pfet gate tie runs
# over them on metal1. They reach the inverter output by the li plate in half.
proc vcro_tune {side output} {
    foreach name {tune_n tune_p tune_x tune_a_x tune_y_x tune_via_x n_bottom p_bottom tune_p_top
                  en_y tune_track_y pin_bottom pin_top ports_vcro_stage} {
        global $name ${name}_w ${name}_l
    }
    set gate_column [mirror $side $tune_x]
    set a_column [mirror $side $tune_a_x]
    set y_column [mirror $side $tune_y_x]
    set via_column [mirror $side $tune_via_x]

    device tune_n_$side nfet_01v8 $tune_n_w $tune_n_l $gate_column [expr {$n_bottom + $tune_n_w / 2.0}]
    device tune_p_$side pfet_01v8 $tune_p_w $tune_p_l $gate_column [expr {$p_bottom + $tune_p_w / 2.0}]

    # TUNE gate, taken sideways to its own via stack clear of the output
    rect poly [expr {$gate_column - 0.075}] $en_y [expr {$gate_column + 0.075}] $n_bottom
    poly_contact $gate_column $en_y x
    rect li [expr {min($gate_column, $via_column) - 0.085}] [expr {$en_y - 0.085}] [expr {max($gate_column, $via_column) + 0.085}] [expr {$en_y + 0.085}]
    li_via $via_column $en_y
    rect metal1 [expr {$via_column - 0.16}] [expr {$en_y - 0.16}] [expr {$via_column + 0.16}] [expr {$tune_track_y + 0.16}]
    m1_via $via_column $tune_track_y

    # tune pfet gate tied to VSS by a metal1 strap down to the rail
    set tie_y [expr {$tune_p_top + 0.32}]
    rect poly [expr {$gate_column - 0.075}] $tune_p_top [expr {$gate_column + 0.075}] $tie_y
    poly_contact $gate_column $tie_y x
    rect li [expr {min($gate_column, $a_column) - 0.085}] [expr {$tie_y - 0.085}] [expr {max($gate_column, $a_column) + 0.085}] [expr {$tie_y + 0.085}]
    li_via $a_column $tie_y
    rect metal1 [expr {$a_column - 0.115}] 0 [expr {$a_column + 0.115}] [expr {$tie_y + 0.145}]

    # cell output, tune nfet and pfet joined on metal1
    rect mcon [expr {$y_column - 0.085}] [expr {$n_bottom + 0.06}] [expr {$y_column + 0.085}] [expr {$n_bottom + $tune_n_w - 0.06}]
    rect mcon [expr {$y_column - 0.085}] [expr {$p_bottom + 0.06}] [expr {$y_column + 0.085}] [expr {$tune_p_top - 0.06}]
    rect metal1 [expr {$y_column - 0.115}] $n_bottom [expr {$y_column + 0.115}] $tune_p_top
    set pin_via_y [expr {$p_bottom - 0.5}]
    m1_via $y_column $pin_via_y
    pin $output metal2 [expr {$y_column - 0.13}] $pin_bottom [expr {$y_column + 0.13}] $pin_top $ports_vcro_stage
}

# CLOCKED INVERTER, ONE HALF
proc half {side input output node} {
    foreach name {input_n enable_n input_p enable_p tune_n tune_p input_x enable_x rail_contact_x
                  node_contact_x tune_a_x n_bottom p_bottom stack_n_top stack_p_top en_y enb_y
                  vdd_tap_y input_gate_y pin_bottom pin_top ports_vcro_stage} {
        global $name ${name}_w ${name}_l
    }
    set input_column [mirror $side $input_x]
    set enable_column [mirror $side $enable_x]
    set rail_column [mirror $side $rail_contact_x]
    set node_column [mirror $side $node_contact_x]
    set tune_a_column [mirror $side $tune_a_x]
    set stack_n_y [expr {$n_bottom + $input_n_w / 2.0}]
    set stack_p_y [expr {$p_bottom + $input_p_w / 2.0}]

    # Input and enable devices share one diffusion, the middle contact
    # being the node between them
    device input_n_$side nfet_01v8 $input_n_w $input_n_l $input_column $stack_n_y
    device enable_n_$side nfet_01v8 $enable_n_w $enable_n_l $enable_column $stack_n_y
    device input_p_$side pfet_01v8 $input_p_w $input_p_l $input_column $stack_p_y
    device enable_p_$side pfet_01v8 $enable_p_w $enable_p_l $enable_column $stack_p_y

    # input gate, poly joined across the well edge, taken out on li to the pin
    # column over the enable gate, which has no poly between the rows
    rect poly [expr {$input_column - 0.075}] $stack_n_top [expr {$input_column + 0.075}] $p_bottom
    poly_contact $input_column $input_gate_y y
    rect li [expr {min($input_column, $enable_column) - 0.085}] [expr {$input_gate_y - 0.085}] [expr {max($input_column, $enable_column) + 0.085}] [expr {$input_gate_y + 0.085}]
    li_via $enable_column $input_gate_y
    m1_via $enable_column $input_gate_y
    pin $input metal2 [expr {$enable_column - 0.13}] $pin_bottom [expr {$enable_column + 0.13}] $pin_top $ports_vcro_stage

    # EN below the nfet stack, ENB above the pfet stack, each taken on li to a
    # via over the input gate so that it clears the rail strap
    rect poly [expr {$enable_column - 0.075}] $en_y [expr {$enable_column + 0.075}] $n_bottom
    poly_contact $enable_column $en_y x
    rect li [expr {min($input_column, $enable_column) - 0.085}] [expr {$en_y - 0.085}] [expr {max($input_column, $enable_column) + 0.085}] [expr {$en_y + 0.085}]
    li_via $input_column $en_y
    m1_via $input_column $en_y
    rect poly [expr {$enable_column - 0.075}] $stack_p_top [expr {$enable_column + 0.075}] $enb_y
    poly_contact $enable_column $enb_y x
    rect li [expr {min($input_column, $enable_column) - 0.085}] [expr {$enb_y - 0.085}] [expr {max($input_column, $enable_column) + 0.085}] [expr {$enb_y + 0.085}]
    li_via $input_column $enb_y
    m1_via $input_column $enb_y

    # rail contacts, strapped on metal1 so the stack's current does not run along li
    rect mcon [expr {$rail_column - 0.085}] [expr {$n_bottom + 0.06}] [expr {$rail_column + 0.085}] [expr {$stack_n_top - 0.06}]
    rect metal1 [expr {$rail_column - 0.115}] 0 [expr {$rail_column + 0.115}] $stack_n_top
    rect mcon [expr {$rail_column - 0.085}] [expr {$p_bottom + 0.06}] [expr {$rail_column + 0.085}] [expr {$stack_p_top - 0.06}]
    rect metal1 [expr {$rail_column - 0.115}] $p_bottom [expr {$rail_column + 0.115}] [expr {$vdd_tap_y + 0.24}]

    # inverter output node: a li plate joins the input drain to the tune element
    # over the shorter of the two devices in each row, and metal1 joins the rows
    set plate_n_top [expr {$n_bottom + min($input_n_w, $tune_n_w) + 0.02}]
    set plate_p_top [expr {$p_bottom + min($input_p_w, $tune_p_w) + 0.02}]
    rect li [expr {min($node_column, $tune_a_column) - 0.085}] [expr {$n_bottom - 0.02}] [expr {max($node_column, $tune_a_column) + 0.085}] $plate_n_top
    rect li [expr {min($node_column, $tune_a_column) - 0.085}] [expr {$p_bottom - 0.02}] [expr {max($node_column, $tune_a_column) + 0.085}] $plate_p_top
    rect mcon [expr {$node_column - 0.085}] [expr {$n_bottom + 0.06}] [expr {$node_column + 0.085}] [expr {$stack_n_top - 0.06}]
    rect mcon [expr {$node_column - 0.085}] [expr {$p_bottom + 0.06}] [expr {$node_column + 0.085}] [expr {$stack_p_top - 0.06}]
    rect metal1 [expr {$node_column - 0.115}] $n_bottom [expr {$node_column + 0.115}] $stack_p_top

    vcro_tune $side $output
}

half P INP OUTN AP
half N INN OUTP AN

# LATCH
# NAND2 (OUTP, R) driving OUTN and the inverter driving OUTP. The NAND
# devices share one diffusion in each row, the inverter has its own.
set data_x 3.6
set reset_x 4.04
set inverter_x 5.04
set latch_n_top [expr {$n_bottom + $nand_data_n_w}]
set latch_n_y [expr {$n_bottom + $nand_data_n_w / 2.0}]
set latch_p_y [expr {$p_bottom + $nand_data_p_w / 2.0}]
set inverter_n_y [expr {$n_bottom + $latch_inv_n_w / 2.0}]
set inverter_p_y [expr {$p_bottom + $latch_inv_p_w / 2.0}]
device nand_data_n nfet_01v8 $nand_data_n_w $nand_data_n_l $data_x $latch_n_y
device nand_reset_n nfet_01v8 $nand_reset_n_w $nand_reset_n_l $reset_x $latch_n_y
device latch_inv_n nfet_01v8 $latch_inv_n_w $latch_inv_n_l $inverter_x $inverter_n_y
device nand_data_p pfet_01v8 $nand_data_p_w $nand_data_p_l $data_x $latch_p_y
device nand_reset_p pfet_01v8 $nand_reset_p_w $nand_reset_p_l $reset_x $latch_p_y
device latch_inv_p pfet_01v8 $latch_inv_p_w $latch_inv_p_l $inverter_x $inverter_p_y

foreach x [list $data_x $reset_x $inverter_x] {
    rect poly [expr {$x - 0.075}] $n_bottom [expr {$x + 0.075}] $p_bottom
}
set reset_gate_y [expr {$latch_n_top + 0.68}]
set inverter_gate_y [expr {$reset_gate_y + 0.6}]
set data_gate_y [expr {$reset_gate_y + 1.1}]
if {$data_gate_y > $p_bottom - 0.32} {
    error "vcro_stage: latch gate contacts do not fit between the rows"
}
set outn_x [expr {$data_x - 0.22}]
set vdd_x [expr {$data_x + 0.22}]
set vss_x [expr {$reset_x + 0.22}]
set inverter_rail_x [expr {$inverter_x - 0.22}]
set outp_x [expr {$inverter_x + 0.22}]

# R to its track
poly_contact $reset_x $reset_gate_y y
li_via $reset_x $reset_gate_y
rect metal1 [expr {$reset_x - 0.145}] [expr {$reset_track_y - 0.16}] [expr {$reset_x + 0.145}] [expr {$reset_gate_y + 0.115}]
m1_via $reset_x $reset_track_y

# OUTN: NAND drains and the inverter gate
set contact_n_y [expr {$n_bottom + 0.21}]
set contact_p_y [expr {$p_bottom + 0.21}]
li_via $outn_x $contact_n_y
li_via $outn_x $contact_p_y
rect metal1 [expr {$outn_x - 0.115}] [expr {$contact_n_y - 0.145}] [expr {$outn_x + 0.115}] [expr {$contact_p_y + 0.145}]
rect metal1 [expr {$tune_y_x - 0.115}] [expr {$data_gate_y - 0.115}] [expr {$outn_x + 0.115}] [expr {$data_gate_y + 0.115}]
set bridge_y [expr {$p_bottom + $nand_data_p_w + 0.28}]
rect li [expr {$outn_x - 0.085}] [expr {$p_bottom + $nand_data_p_w}] [expr {$outn_x + 0.085}] [expr {$bridge_y + 0.085}]
rect li [expr {$vss_x - 0.085}] [expr {$p_bottom + $nand_data_p_w}] [expr {$vss_x + 0.085}] [expr {$bridge_y + 0.085}]
rect li [expr {$outn_x - 0.085}] [expr {$bridge_y - 0.085}] [expr {$vss_x + 0.085}] [expr {$bridge_y + 0.085}]
poly_contact $inverter_x $inverter_gate_y x
rect li [expr {$vss_x - 0.085}] [expr {$inverter_gate_y - 0.085}] [expr {$inverter_x + 0.085}] [expr {$inverter_gate_y + 0.085}]
rect li [expr {$vss_x - 0.085}] [expr {$inverter_gate_y - 0.085}] [expr {$vss_x + 0.085}] [expr {$p_bottom + 0.02}]

# OUTP: inverter drains and the NAND data gate
poly_contact $data_x $data_gate_y x
rect li [expr {$data_x - 0.085}] [expr {$data_gate_y - 0.085}] [expr {$vdd_x + 0.085}] [expr {$data_gate_y + 0.085}]
li_via $vdd_x $data_gate_y
li_via $outp_x $contact_n_y
li_via $outp_x $contact_p_y
rect metal1 [expr {$outp_x - 0.115}] [expr {$contact_n_y - 0.145}] [expr {$outp_x + 0.115}] [expr {$contact_p_y + 0.145}]
rect metal1 [expr {$vdd_x - 0.115}] [expr {$data_gate_y - 0.115}] [expr {$cell_width - $tune_y_x + 0.115}] [expr {$data_gate_y + 0.115}]

# latch rails
li_via $vdd_x $contact_p_y
rect metal1 [expr {$vdd_x - 0.115}] [expr {$contact_p_y - 0.115}] [expr {$vdd_x + 0.115}] $vdd_tap_y
rect li [expr {$vss_x - 0.085}] $vss_tap_y [expr {$vss_x + 0.085}] [expr {$n_bottom + 0.1}]
rect li [expr {$inverter_rail_x - 0.085}] $vss_tap_y [expr {$inverter_rail_x + 0.085}] [expr {$n_bottom + 0.1}]
rect li [expr {$inverter_rail_x - 0.085}] [expr {$p_bottom + $latch_inv_p_w - 0.1}] [expr {$inverter_rail_x + 0.085}] $vdd_tap_y

# OUTPUT
select top cell
puts "vcro_stage: [expr {$cell_width}] x [expr {$cell_height}] um"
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
