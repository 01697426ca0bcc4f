# Drawing helpers shared by the layout scripts: rectangles and vias on the kit's 5 nm grid,
# and port labels. Sourced by layout/rescap.tcl and layout/ota.tcl.

# coordinates on the kit's 5 nm grid
proc r2 {x} { return [format %.3f [expr {round($x * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [r2 $x1]um [r2 $y1]um [r2 $x2]um [r2 $y2]um
    paint $layer
}

# one via, centred on (x, y): the centre is rounded first so that the size is exact
# (drawn sizes: Via1 to Via4 0.3 um, TopVia1 0.66 um, TopVia2 1.96 um)
proc cut {layer x y half} {
    set x [r2 $x]; set y [r2 $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [r2 $x1]um [r2 $y1]um [r2 $x2]um [r2 $y2]um
    label $name c $layer
    select clear
    select area label
    port make
    select clear
}
