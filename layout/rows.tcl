# Rows and rails shared by vcro_stage and vcro_dummy, so that a dummy abuts a
# stage with its rows, well and rails at the same heights

# DIFFUSION RULES
set contacted 0.28          ;# between two gates of one width, around a 0.17 contact
set stepped 0.34            ;# the same beside a narrower gate, whose poly end needs 0.075
set row_end 0.29            ;# from the last gate to the end of a row
set endcap 0.13
set poly_space 0.21
set diff_space 0.27
set well_enclosure 0.18
set well_space 0.34

proc finger_w {device} {
    return [expr {[set ::${device}_w] / [set ::${device}_nf]}]
}

# HEIGHTS
# From the bottom: the VSS rail, the TUNE, VSS, EN and R tracks on metal2, the
# nfet row with its devices hung from its top, the gap, the pfet row with its
# devices standing on its bottom, ENB on metal2 and the VDD rail.
set n_devices {input_n tune_n nand_data_n nand_reset_n latch_inv_n}
set p_devices {input_p tune_p nand_data_p nand_reset_p latch_inv_p}
set n_height [finger_w enable_n]
foreach device $n_devices {
    set n_height [expr {max($n_height, [set ${device}_w])}]
}
set p_height [finger_w enable_p]
foreach device $p_devices {
    set p_height [expr {max($p_height, [set ${device}_w])}]
}

set tune_y 0.80
set shield_y 1.26
set en_y 1.72
set reset_y 2.18
set n_top [expr {$reset_y + 0.085 + 0.19 + $n_height}]

# Gap rows: the VSS tie of the tune pfets, the OUTP and OUTN ties of the latch
# gates, the floor nfet and the ring pins
set vss_line_y [expr {$n_top + $endcap + $poly_space + 0.165}]
set outp_line_y [expr {$vss_line_y + 0.54}]
set outn_line_y [expr {$outp_line_y + 0.45}]
set floor_bottom [expr {$n_top + 0.6}]
set floor_top [expr {$floor_bottom + $tune_floor_n_w}]
set floor_tie_y [expr {$floor_top + $endcap + 0.165}]
set ap_line_y [expr {$n_top + 0.3}]
set p_bottom [expr {max($floor_tie_y + 0.165 + $poly_space + $endcap,
                        $outn_line_y + 0.085 + 0.235,
                        $floor_top + $well_space + $well_enclosure)}]
set pin_y [expr {$p_bottom - $endcap - $poly_space - 0.165}]
set well_bottom [expr {$p_bottom - $well_enclosure}]
set p_top [expr {$p_bottom + $p_height}]
set enb_y [expr {$p_top + 0.275}]
set vdd_y [expr {$p_top + 0.84}]
set cell_height [expr {$vdd_y + 0.4}]
