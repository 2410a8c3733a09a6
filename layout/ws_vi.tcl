set w 20.0                  ;# finger width: the taps above and below reach every point (LU.3)
set l 1.0
set fingers 10              ;# eight of W=20 for 4 x W=40, one dummy at either end
set pitch [expr {$l + 0.29}]

# The generated device sits 0.18 um low, because its gate contacts are on top only.
set y_diff_top [expr {$w / 2.0 - 0.18}]
set y_diff_bottom [expr {-$w / 2.0 - 0.18}]
set y_gate [expr {$y_diff_top + 0.32}]
set y_tap_top [expr {$y_diff_top + 1.2}]
set y_tap_bottom [expr {$y_diff_bottom - 0.8}]
set y_iout 4.0
set y_src -8.18
set y_vctrl [expr {$y_gate + 0.16}]

proc area {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    area [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc ntap {x1 x2 y} {
    rect nsubdiff [expr {$x1 - 0.12}] [expr {$y - 0.205}] [expr {$x2 + 0.12}] [expr {$y + 0.205}]
    rect nsubdiffcont $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect locali [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    area $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    sky130::mcon_draw
}

proc column_x {k} {
    return [expr {($k - $::fingers / 2.0) * $::pitch}]
}

proc gate_x {k} {
    return [expr {($k - ($::fingers + 1) / 2.0) * $::pitch}]
}

# DEVICES
# One diffusion of ten fingers: columns 1 to 9 alternate SRC and IOUT, and the outer
# columns are SRC too, so that each dummy finger is shorted.
load ws_vi_draft -silent
set pmos [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $w l $l nf $fingers guard 0 topc 1 botc 0]
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
    l 14 nx 3 n_guard 1 viagl 90 viagr 90 viagt 90 viagb 90]
load ws_vi_draft -silent
box values 0 0 0 0
getcell $pmos child 0 0 parent 0 0

set x_right [expr {[column_x $fingers] + 0.145}]
set x_res [expr {$x_right + 3.3}]
set y_res -0.18
box values 0 0 0 0
getcell $resistor child 0 0 parent [expr {round($x_res / 0.005)}] [expr {round($y_res / 0.005)}]

set x_left [expr {[column_x 0] - 1.6}]
set x_end [expr {$x_res + 3.0}]

# WELL AND TAPS ON VDDA
rect nwell $x_left [expr {$y_tap_bottom - 0.8}] $x_end [expr {$y_tap_top + 0.8}]
foreach y [list $y_tap_top $y_tap_bottom] {
    ntap [column_x 0] [column_x $fingers] $y
}
rect metal1 $x_left [expr {$y_tap_top - 0.2}] $x_end [expr {$y_tap_top + 0.8}]
rect metal1 $x_left [expr {$y_tap_bottom - 0.8}] $x_end [expr {$y_tap_bottom + 0.2}]
foreach side {-1 1} {
    set inner [expr {$x_res + $side * 1.9}]
    set outer [expr {$x_res + $side * 2.415}]
    rect metal1 [expr {min($inner, $outer)}] $y_tap_bottom [expr {max($inner, $outer)}] $y_tap_top
}

# GATES
# VCTRL joins the eight real gates on metal1 and leaves on metal2. Each dummy gate is
# tied to the outer column beside it, so that the dummy finger has every terminal but
# its well on SRC.
set g_first [gate_x 2]
set g_last [gate_x [expr {$fingers - 1}]]
rect metal1 [expr {$g_first - 0.48}] [expr {$y_gate - 0.115}] [expr {$g_last + 0.48}] [expr {$y_gate + 0.115}]
foreach k {3 5 7 9} {
    set x [gate_x $k]
    via1 $x $y_vctrl
}
rect metal2 $x_left [expr {$y_vctrl - 0.18}] [gate_x 9] [expr {$y_vctrl + 0.18}]
foreach {k c} [list 1 0 $fingers $fingers] {
    set x [gate_x $k]
    set xc [column_x $c]
    rect metal1 [expr {min($x, $xc) - 0.48}] [expr {$y_gate - 0.115}] [expr {max($x, $xc) + 0.48}] [expr {$y_gate + 0.115}]
    rect metal1 [expr {$xc - 0.115}] [expr {$y_diff_top - 0.2}] [expr {$xc + 0.115}] [expr {$y_gate + 0.115}]
}

# SOURCE AND DRAIN
for {set k 0} {$k <= $fingers} {incr k} {
    set x [column_x $k]
    if {$k == 0 || $k == $fingers || $k % 2 == 1} {
        via1 $x $y_src
    } else {
        via1 $x $y_iout
    }
}
rect metal2 $x_left [expr {$y_iout - 0.18}] [column_x [expr {$fingers - 2}]] [expr {$y_iout + 0.18}]
rect metal2 [column_x 0] [expr {$y_src - 0.18}] $x_res [expr {$y_src + 0.18}]

# RESISTOR
# The middle resistor is R_S, from SRC at its lower end to VDDA; both dummies have both
# ends on VDDA, tied to the ring around them.
set y_end [expr {$y_res + 8.0}]
rect metal1 [expr {$x_res - 2.0}] [expr {$y_end - 1.05}] [expr {$x_res + 2.0}] [expr {$y_res + 9.9}]
foreach side {-1 1} {
    set inner [expr {$x_res + $side * 0.875}]
    set outer [expr {$x_res + $side * 2.3}]
    rect metal1 [expr {min($inner, $outer)}] [expr {$y_res - 9.05}] [expr {max($inner, $outer)}] [expr {$y_res - 6.95}]
}
via1 $x_res $y_src

# FLAT CELL AND PORTS
flatten ws_vi
load ws_vi
box values 0 0 0 0
set index 1
foreach {name layer x1 y1 x2 y2} [list \
    VDDA  metal1 $x_left [expr {$y_tap_top - 0.2}] [expr {$x_left + 1.0}] [expr {$y_tap_top + 0.8}] \
    VCTRL metal2 $x_left [expr {$y_vctrl - 0.18}] [expr {$x_left + 0.5}] [expr {$y_vctrl + 0.18}] \
    IOUT  metal2 $x_left [expr {$y_iout - 0.18}] [expr {$x_left + 0.5}] [expr {$y_iout + 0.18}]] {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    incr index
}

select top cell
drc style drc(full)
drc check
drc catchup
puts "ws_vi: [drc list count total] Magic DRC errors"
save ws_vi
gds write ws_vi
quit -noprompt
