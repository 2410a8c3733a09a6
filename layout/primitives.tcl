# Drawing primitives shared by the block scripts: boxes in microns, vias, taps.

proc area {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc rect {layer x1 y1 x2 y2} {
    area [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc mcon {x y} {
    area [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    sky130::mcon_draw vert
}

proc via1 {x y} {
    area [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    area [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via3 {x y} {
    area [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# metal1 to metal3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# N-well tap strip on metal1, centred on y
proc ntap {x1 x2 y} {
    rect nsubdiff [expr {$x1 - 0.12}] [expr {$y - 0.205}] [expr {$x2 + 0.12}] [expr {$y + 0.205}]
    rect nsubdiffcont $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect locali [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    area $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    sky130::mcon_draw
}

# Substrate tap strip on local interconnect, centred on y
proc ptap {x1 x2 y} {
    area $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    sky130::subconn_draw
}

# Substrate tap strip on metal1
proc metal_ptap {x1 x2 y} {
    ptap $x1 $x2 $y
    area $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    sky130::mcon_draw
}
