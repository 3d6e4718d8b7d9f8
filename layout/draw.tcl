# Switch box to internal units, since grid gives 5 nm units and the kit's
# magicrc sets snap lambda
snap internal

proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x0 y0 x1 y1} {
    box [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

# Square of side "size" centred on x y
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# MOSFET FROM THE KIT'S GENERATOR
# The generated cell is centred on its gates, with the diffusion contacts of
# one finger 0.22 um either side of a 0.15 um gate and no gate contact. Gate
# contacts are drawn by the caller so that they can sit wherever the routing
# wants them. Several fingers are placed at a pitch of at least 0.48 um, and
# if shorter than 0.26 um they are the exception: the generator gives each
# one gate contact, on alternate ends starting below the leftmost finger.
# flip mirrors the device left to right before it is placed.
proc device {name kind w l x y {nf 1} {flip 0}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf $nf m 1 \
        guard 0 topc 0 botc 0 full_metal 1 viasrc 0 viadrn 0 viagate 0
    select cell $name
    if {$flip} {
        sideways
    }
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {[grid $x] - $width / 2}] [expr {[grid $y] - $height / 2}]
    select clear
}

# Gate contacts from the generator
proc alternate_contacts {nf l} {
    return [expr {$nf > 1 && $l < 0.26}]
}

# Distance from a gate centre to its diffusion contacts, on the generator's
# 5 nm grid
proc contact_offset {l {nf 1}} {
    if {$nf > 1} {
        set l [expr {max($l, 0.185)}]
    }
    return [expr {(round($l * 100.0 + 1e-6) + 29) / 200.0}]
}

# Whether the last finger as generated, the rightmost before any flip, has a
# gate contact of the generator's at its bottom (end bottom) or top (end top)
proc end_contact {nf l end} {
    if {![alternate_contacts $nf $l]} {
        return 0
    }
    set bottom [expr {($nf - 1) % 2 == 0}]
    return [expr {$end eq "bottom" ? $bottom : !$bottom}]
}

# POLY CONTACT
# Poly pad reaching 0.08 um past the cut along y, and a local interconnect pad that reaches
# 0.08 um past the cut along x (dir x) or y (dir y)
proc poly_contact {x y dir} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    square polycont $x $y 0.17
    if {$dir eq "x"} {
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
}

# li to metal1, with a metal1 pad reaching 0.06 um past the cut along y
proc li_via {x y} {
    square mcon $x $y 0.17
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# metal1 to metal2, with 0.32 um pads on both metals
proc m1_via {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

# PORT LABEL
# The label covers the whole shape, and the port index follows the order
# of the design file.
proc pin {name layer x0 y0 x1 y1 order} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make [expr {[lsearch -exact $order $name] + 1}]
}

# PAINTED DEVICES
# Rows are painted as diffusion with poly across it, so that neighbouring
# devices can share a contact even where their widths differ.

# Contact column of width 0.17 from y0 to y1 on ndiff or pdiff, with li
# reaching 0.08 past it at both ends
proc diff_contact {type x y0 y1} {
    rect $type [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    rect li [expr {$x - 0.085}] [expr {$y0 - 0.08}] [expr {$x + 0.085}] [expr {$y1 + 0.08}]
}

# Poly contact with its li pad running along x (dir x) or y (dir y)
proc gate_contact {x y dir} {
    poly_contact $x $y $dir
}

# li to metal1 to metal2 at one point
proc li_m2 {x y} {
    li_via $x $y
    m1_via $x $y
}

# Tap contacts and mcons of a rail, each a square placed symmetrically about
# the cell's centre line. A cell turned about its rail then lands its
# contacts on those of the cell below, which a centred array of Magic's own
# misses by 5 nm when the cell is an odd number of grid steps wide.
proc rail_contacts {tap width y} {
    set centre [expr {round($width * 100.0) / 200.0}]
    foreach {type pitch} [list $tap 0.34 mcon 0.36] {
        set reach [expr {$centre - 0.3 - 0.085}]
        for {set k 0} {$k * $pitch <= $reach + 1e-6} {incr k} {
            foreach x [lsort -unique [list [expr {$centre - $k * $pitch}] [expr {$centre + $k * $pitch}]]] {
                square $type $x $y 0.17
            }
        }
    }
}

# RAILS
# VSS on metal1 over a p+ tap row at the bottom, VDD on metal1 at vdd_y over an
# n-well tap row, the n-well from well_bottom to the top of the cell
proc rails {width vdd_y well_bottom height ports} {
    rect metal1 0 0 $width 0.48
    rect psubdiff 0.18 0.035 [expr {$width - 0.18}] 0.445
    rect li 0 0.155 $width 0.325
    rail_contacts psubdiffcont $width 0.24

    rect nwell 0 $well_bottom $width $height
    rect metal1 0 [expr {$vdd_y - 0.24}] $width [expr {$vdd_y + 0.24}]
    rect nsubdiff 0.18 [expr {$vdd_y - 0.205}] [expr {$width - 0.18}] [expr {$vdd_y + 0.205}]
    rect li 0 [expr {$vdd_y - 0.085}] $width [expr {$vdd_y + 0.085}]
    rail_contacts nsubdiffcont $width $vdd_y

    pin VSS metal1 0 0 $width 0.48 $ports
    pin VDD metal1 0 [expr {$vdd_y - 0.24}] $width [expr {$vdd_y + 0.24}] $ports
}

# OUTPUT
# Prints the cell's size and its count of Magic DRC errors, which the Makefile
# and the layout tests read, and writes the GDS
proc finish {cell width height} {
    select top cell
    puts [format "$cell: %.2f x %.2f um" $width $height]
    drc style drc(full)
    drc check
    drc catchup
    set errors 0
    foreach {why boxes} [drc listall why] {
        incr errors [llength $boxes]
        puts "  $why: [llength $boxes] at [lrange $boxes 0 40]"
    }
    puts "$cell: $errors magic DRC errors"

    file mkdir build/gds
    gds write build/gds/$cell.gds
    quit -noprompt
}
