source build/layout/params.tcl
source layout/draw.tcl

# SIZES THE DRAWING TAKES
set enable_devices {enb_driver_n enb_driver_p en_driver_n en_driver_p}
foreach device $enable_devices {
    if {[set ${device}_m] != 1 || [set ${device}_nf] != 1} {
        error "vcro_enable: $device is drawn as one finger with m = 1"
    }
    foreach size {w l} {
        set value [set ${device}_$size]
        if {abs($value * 100.0 - round($value * 100.0)) > 1e-6} {
            error "vcro_enable: $device $size = $value um is off the 0.01 um grid"
        }
    }
}

load vcro_enable
cellname delete vcro_enable
load vcro_enable

# FLOORPLAN
# The ENB inverter sits on the left and the ENI inverter on the right, each
# with its sources on the left. The nfet and pfet of an inverter line up on
# their drain column, so that the drains join on one straight metal1 strap
# whatever the two lengths are. Their gates then share a right edge 0.145 um
# left of the drain, along which a poly strip joins them.
proc drain_column {left n_l p_l} {
    return [expr {$left + 2 * max([contact_offset $n_l], [contact_offset $p_l])}]
}

set enb_drain_x [drain_column 0.38 $enb_driver_n_l $enb_driver_p_l]
set eni_drain_x [drain_column [expr {$enb_drain_x + 0.56}] $en_driver_n_l $en_driver_p_l]
set en_via_x 0.38
set cell_width [expr {$eni_drain_x + 0.38}]

# Between the rows, the EN gate contact and the ENI via lie on the lower
# level and the ENB gate contact and via on the upper one.
set n_bottom 0.72
set n_top [expr {$n_bottom + max($enb_driver_n_w, $en_driver_n_w)}]
set lower_y [expr {$n_top + 0.3}]
set upper_y [expr {$lower_y + 0.48}]
set p_bottom [expr {$upper_y + 0.32}]
set well_bottom [expr {$n_top + 0.62}]
set p_top [expr {$p_bottom + max($enb_driver_p_w, $en_driver_p_w)}]

# RAILS
set vdd_tap_y [expr {$p_top + 0.48}]
set cell_height [expr {$vdd_tap_y + 0.4}]

rails $cell_width $vdd_tap_y $well_bottom $cell_height $ports_vcro_enable

# Contact column with mcon over its diffusion and a metal1 strap from y0 to y1
proc strap {x bottom top y0 y1} {
    rect mcon [expr {$x - 0.085}] [expr {$bottom + 0.06}] [expr {$x + 0.085}] [expr {$top - 0.06}]
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

# INVERTER
# Draws the pair named by prefix with its drain column at drain_x and its gate
# contact at gate_y, and returns the x of that contact.
proc inverter {prefix drain_x gate_y} {
    global n_bottom p_bottom vdd_tap_y
    upvar #0 ${prefix}_n_w n_w ${prefix}_n_l n_l ${prefix}_p_w p_w ${prefix}_p_l p_l
    set n_offset [contact_offset $n_l]
    set p_offset [contact_offset $p_l]
    set n_gate_x [expr {$drain_x - $n_offset}]
    set p_gate_x [expr {$drain_x - $p_offset}]
    set n_device_top [expr {$n_bottom + $n_w}]
    set p_device_top [expr {$p_bottom + $p_w}]

    device ${prefix}_n nfet_01v8 $n_w $n_l $n_gate_x [expr {$n_bottom + $n_w / 2.0}]
    device ${prefix}_p pfet_01v8 $p_w $p_l $p_gate_x [expr {$p_bottom + $p_w / 2.0}]

    # sources to the rails, drains joined across the gap
    set n_source_x [expr {$drain_x - 2 * $n_offset}]
    set p_source_x [expr {$drain_x - 2 * $p_offset}]
    strap $n_source_x $n_bottom $n_device_top 0 $n_device_top
    strap $p_source_x $p_bottom $p_device_top $p_bottom [expr {$vdd_tap_y + 0.24}]
    strap $drain_x $n_bottom $n_device_top $n_bottom $p_device_top
    rect mcon [expr {$drain_x - 0.085}] [expr {$p_bottom + 0.06}] [expr {$drain_x + 0.085}] [expr {$p_device_top - 0.06}]

    # The gate strip is only as wide as the shorter gate, so that a long gate
    # hangs no poly plate on the input. The contact pad lines up with the
    # strip's left edge and stands out towards the drain, where no gate
    # reaches, to avoid a poly notch under a wider end cap.
    set gate_right [expr {$drain_x - 0.145}]
    set strip [expr {min($n_l, $p_l)}]
    set gate_x [expr {$gate_right - $strip + 0.135}]
    rect poly [expr {$gate_right - $strip}] $n_device_top $gate_right $p_bottom
    poly_contact $gate_x $gate_y x
    return $gate_x
}

# ENB INVERTER
# EN comes in on metal2 at the left edge, and the gate contact reaches its
# via on li along the lower level.
set en_gate_x [inverter enb_driver $enb_drain_x $lower_y]
rect li [expr {$en_via_x - 0.085}] [expr {$lower_y - 0.085}] $en_gate_x [expr {$lower_y + 0.085}]
li_via $en_via_x $lower_y
m1_via $en_via_x $lower_y
pin EN metal2 0 [expr {$lower_y - 0.16}] [expr {$en_via_x + 0.16}] [expr {$lower_y + 0.16}] $ports_vcro_enable

# ENI INVERTER
# ENB runs on li from its drain strap under the ENI sources to the gate
# contact, and on metal2 over the ENI drain strap to the right edge.
set enb_gate_x [inverter en_driver $eni_drain_x $upper_y]
rect li [expr {$enb_drain_x - 0.085}] [expr {$upper_y - 0.085}] $enb_gate_x [expr {$upper_y + 0.085}]
li_via $enb_drain_x $upper_y
m1_via $enb_drain_x $upper_y
rect metal2 [expr {$enb_drain_x - 0.16}] [expr {$upper_y - 0.16}] $cell_width [expr {$upper_y + 0.16}]
set pin_left [expr {$eni_drain_x - 0.16}]
pin ENB metal2 $pin_left [expr {$upper_y - 0.16}] $cell_width [expr {$upper_y + 0.16}] $ports_vcro_enable
m1_via $eni_drain_x $lower_y
pin ENI metal2 $pin_left [expr {$lower_y - 0.16}] $cell_width [expr {$lower_y + 0.16}] $ports_vcro_enable

finish vcro_enable $cell_width $cell_height
