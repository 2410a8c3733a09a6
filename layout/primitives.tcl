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

# A device from the kit's generator, with its diffusion and gate-contact boxes in internal
# units (0.005 um): {cell dx1 dy1 dx2 dy2 px1 py1 px2 py2}. Generating loads the new cell,
# so the cell being drawn, into, is loaded again.
proc generated {kind w l nf contact diffusion into} {
    set topc [expr {$contact eq "top"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind \
        w $w l $l nf $nf guard 0 topc $topc botc [expr {1 - $topc}]]
    load $cell -silent
    box values -1000000 -1000000 1000000 1000000
    select area $diffusion
    lassign [select bbox] dx1 dy1 dx2 dy2
    select clear
    box values -1000000 -1000000 1000000 1000000
    select area polycont
    lassign [select bbox] px1 py1 px2 py2
    select clear
    load $into -silent
    return [list $cell $dx1 $dy1 $dx2 $dy2 $px1 $py1 $px2 $py2]
}

# Metal bus along x and metal3 riser along y, each through the points given
proc bus {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.18}] [expr {$y - 0.18}] [expr {max($x1, $x2) + 0.18}] [expr {$y + 0.18}]
}

proc riser {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.19}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.19}]
}
