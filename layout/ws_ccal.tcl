set units 104               ;# C_CAL = units x 2.5 pF
set side 24.85              ;# capm and cap2m side, um

# cap2m sits this far left of capm, so that the metal4 of the capm bottom-plate contact
# stays 1.34 um from cap2m (cap2m.11).
set shift 0.2
set pitch_x [expr {$side + 5.75}]
set pitch_y [expr {$side + 2.0}]
set columns [expr {int(ceil(sqrt($units * $pitch_y / $pitch_x)))}]
set rows [expr {($units + $columns - 1) / $columns}]
set h [expr {$side / 2.0}]

proc area {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Unit centre of capm, counted from the lower left unit.
proc centre {k} {
    set column [expr {$k % $::columns}]
    set row [expr {$k / $::columns}]
    return [list [expr {$column * $::pitch_x}] [expr {$row * $::pitch_y}]]
}

# Reference point of a generated cell: the centre of its plate, from FIXED_BBOX.
proc plate_centre {cell} {
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# DEVICES
# Unit A (capm) has its bottom-plate contact on the right, unit B (cap2m) is mirrored so
# that its bottom-plate contact is on the left, away from it.
load ws_ccal_draft -silent
set lower [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
set upper [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_2 w $side l $side]
load ws_ccal_draft -silent
lassign [plate_centre $lower] lower_x lower_y
lassign [plate_centre $upper] upper_x upper_y
for {set k 0} {$k < $units} {incr k} {
    lassign [centre $k] x y
    set px [expr {round($x / 0.005)}]
    set py [expr {round($y / 0.005)}]
    box values 0 0 0 0
    getcell $lower child $lower_x $lower_y parent $px $py
    getcell $upper h child $upper_x $upper_y parent [expr {$px - round($shift / 0.005)}] $py
}

# Extents of the metal4 plate (VCTRL) and of the metal5 bottom-plate contact of unit B
set plate_left [expr {-($h + 3.09 + $shift)}]
set plate_right [expr {$h + 0.4 - $shift}]
set plate_half [expr {$h + 0.4}]
set strip_left [expr {-($h + 3.2 + $shift)}]
set strip_right [expr {-($h + 1.6 + $shift)}]
set strip_half [expr {$h + 0.405}]
set top_half [expr {$h - 0.08}]
set bridge_half [expr {$h - 2.0}]

# COLUMNS
# Each unit joins the one above on metal4 (VCTRL) and on metal5 (VDDA).
for {set k 0} {$k + $columns < $units} {incr k} {
    lassign [centre $k] x y
    set y_next [expr {$y + $pitch_y}]
    rect metal4 [expr {$x + $plate_left}] [expr {$y + $plate_half}] \
        [expr {$x + $plate_right}] [expr {$y_next - $plate_half}]
    rect metal5 [expr {$x + $strip_left}] [expr {$y + $strip_half}] \
        [expr {$x + $strip_right}] [expr {$y_next - $strip_half}]
    rect metal5 [expr {$x - $shift - $bridge_half}] [expr {$y + $top_half}] \
        [expr {$x - $shift + $bridge_half}] [expr {$y_next - $top_half}]
}

# BUSES
# VCTRL on metal4 below the array, VDDA on metal5 above it. The metal3 bottom plates
# are one sheet that also runs under the VCTRL bus, and reach metal5 at the top.
set x_min [expr {$plate_left - 1.0}]
set x_max [expr {($columns - 1) * $pitch_x + $h + 1.7}]
set y_bottom [expr {-$plate_half}]
set y_top [expr {($rows - 1) * $pitch_y + $h}]
set vctrl_bus [list $x_min [expr {$y_bottom - 3.5}] $x_max [expr {$y_bottom - 1.5}]]
set vdda_bus [list $x_min [expr {$y_top + 2.2}] $x_max [expr {$y_top + 4.2}]]
rect metal4 {*}$vctrl_bus
rect metal5 {*}$vdda_bus
rect metal3 $x_min [lindex $vctrl_bus 1] $x_max [lindex $vdda_bus 3]

for {set column 0} {$column < $columns} {incr column} {
    lassign [centre $column] x y
    rect metal4 [expr {$x + $plate_left}] [lindex $vctrl_bus 3] \
        [expr {$x + $plate_right}] $y_bottom

    set top [expr {$column + (($units - 1 - $column) / $columns) * $columns}]
    lassign [centre $top] x y
    rect metal5 [expr {$x - $shift - $bridge_half}] [expr {$y + $top_half}] \
        [expr {$x - $shift + $bridge_half}] [lindex $vdda_bus 3]

    set y_tie [expr {$y_top + 3.2}]
    foreach dx {-6.0 0.0 6.0} {
        set xt [expr {$x - $shift + $dx}]
        area [expr {$xt - 0.59}] [expr {$y_tie - 0.59}] [expr {$xt + 0.59}] [expr {$y_tie + 0.59}]
        sky130::via4_draw
        area [expr {$xt - 0.16}] [expr {$y_tie - 0.16}] [expr {$xt + 0.16}] [expr {$y_tie + 0.16}]
        sky130::via3_draw
    }
}

# PORTS
# The block is flattened so that no generated subcell lies beside it in build/layout.
flatten ws_ccal
load ws_ccal
box values 0 0 0 0
set index 1
foreach {name layer bus} [list VCTRL metal4 $vctrl_bus VDDA metal5 $vdda_bus] {
    lassign $bus x1 y1 x2 y2
    area $x1 $y1 [expr {$x1 + 2.0}] $y2
    label $name c $layer
    port make $index
    incr index
}

save ws_ccal
gds write ws_ccal
quit -noprompt
