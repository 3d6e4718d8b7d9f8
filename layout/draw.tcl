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
# The generated cell is centred on its gate, with both diffusion contacts
# 0.22 um either side of it and no gate contact. Gate contacts are drawn by
# the caller so that they can sit wherever the routing wants them.
proc device {name kind w l x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf 1 m 1 \
        guard 0 topc 0 botc 0 full_metal 1 viasrc 0 viadrn 0 viagate 0
    select cell $name
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {[grid $x] - $width / 2}] [expr {[grid $y] - $height / 2}]
    select clear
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
