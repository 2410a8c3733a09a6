source [file join [file dirname [info script]] primitives.tcl]

set columns 8
set rows 4                  ;# C_O = columns x rows x 2.5 pF
set side 24.85              ;# capm and cap2m side, um
set h [expr {$side / 2.0}]

# cap2m sits this far left of capm, so that the VSSA metal4 of the capm bottom-plate
# contact stays 1.34 um from it (cap2m.11).
set shift 0.2
# The columns stand apart so that erasing a cap2m contact leaves the capm contact of the
# column to its left alone.
set pitch_x [expr {$side + 5.4}]
set pitch_y [expr {$side + 1.2}]

# RAMP plate of one unit on metal4 around its cap2m, and the left edge of the capm
# contact strip (VSSA)
set plate_left [expr {-($h + 0.4 + $shift)}]
set plate_right [expr {$h + 0.4 - $shift}]
set plate_half [expr {$h + 0.4}]
set strip_left [expr {$h + 1.16}]

proc centre {column row} {
    return [list [expr {$column * $::pitch_x}] [expr {$row * $::pitch_y}]]
}

proc plate_centre {cell} {
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# DEVICES
# capm keeps its bottom-plate contact on the right. cap2m is mirrored, so that its own
# contact lies on the left, where it is erased below.
load ws_cout_draft -silent
set lower [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
set upper [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_2 w $side l $side]
load ws_cout_draft -silent
lassign [plate_centre $lower] lower_x lower_y
lassign [plate_centre $upper] upper_x upper_y
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        lassign [centre $column $row] x y
        set px [expr {round($x / 0.005)}]
        set py [expr {round($y / 0.005)}]
        box values 0 0 0 0
        getcell $lower child $lower_x $lower_y parent $px $py
        getcell $upper h child $upper_x $upper_y parent [expr {$px - round($shift / 0.005)}] $py
    }
}

# The block is flattened before any wiring, so that the generated contacts can be edited
# and no generated subcell lies beside it in build/layout.
flatten ws_cout
load ws_cout

# CAP2M BOTTOM CONTACTS
# The generator always brings cap2m's bottom plate up to a metal5 strip, which would put
# RAMP on metal5 outside the shield. The bottom plate is the shared metal4 plate, so the
# contact goes whole.
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        lassign [centre $column $row] x y
        area [expr {$x + $plate_left - 3.0}] [expr {$y - $h - 0.5}] \
            [expr {$x + $plate_left}] [expr {$y + $h + 0.5}]
        erase via4
        erase metal5
        erase metal4
    }
}

# RAMP ON METAL4
# One plate a column, joined by a bus below the array that leaves through the left side.
set y_top [expr {($rows - 1) * $pitch_y + $plate_half}]
set y_bus_top [expr {-($h + 0.5)}]
set y_bus_bottom [expr {$y_bus_top - 2.0}]
set x_last [expr {($columns - 1) * $pitch_x}]
for {set column 0} {$column < $columns} {incr column} {
    lassign [centre $column 0] x y
    rect metal4 [expr {$x + $plate_left}] $y_bus_bottom [expr {$x + $plate_right}] $y_top
}
rect metal4 $plate_left $y_bus_bottom [expr {$x_last + $plate_right}] $y_bus_top

# VSSA RING
# Metal4 around the RAMP plates, tied down to the metal3 sheet and up to the metal5
# sheet. Its right side takes in the contact strips of the last column.
set gap 1.5
set ring 2.5
set inner_left [expr {$plate_left - $gap}]
set inner_right [expr {$x_last + $strip_left}]
set inner_bottom [expr {$y_bus_bottom - $gap}]
set inner_top [expr {$y_top + $gap}]
set outer_left [expr {$inner_left - $ring}]
set outer_right [expr {$inner_right + $ring}]
set outer_bottom [expr {$inner_bottom - $ring}]
set outer_top [expr {$inner_top + $ring}]
set exit_top [expr {$y_bus_top + $gap}]

set sides [list \
    [list $outer_left $outer_bottom $outer_right $inner_bottom] \
    [list $outer_left $inner_top $outer_right $outer_top] \
    [list $outer_left $exit_top $inner_left $outer_top] \
    [list $inner_right $outer_bottom $outer_right $outer_top]]
foreach side_box $sides {
    rect metal4 {*}$side_box
}
rect metal4 $outer_left $y_bus_bottom [expr {$plate_left + 1.0}] $y_bus_top

foreach side_box $sides {
    lassign $side_box x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        area [expr {$x1 + 0.7}] [expr {$yc - 0.59}] [expr {$x2 - 0.7}] [expr {$yc + 0.59}]
        sky130::via4_draw
        area [expr {$x1 + 0.7}] [expr {$yc - 0.16}] [expr {$x2 - 0.7}] [expr {$yc + 0.16}]
        sky130::via3_draw
    } else {
        area [expr {$xc - 0.59}] [expr {$y1 + 0.7}] [expr {$xc + 0.59}] [expr {$y2 - 0.7}]
        sky130::via4_draw
        area [expr {$xc - 0.16}] [expr {$y1 + 0.7}] [expr {$xc + 0.16}] [expr {$y2 - 0.7}]
        sky130::via3_draw
    }
}

# SHIELDS
# VSSA on metal3 below and metal5 above every part of RAMP
rect metal3 $outer_left $outer_bottom $outer_right $outer_top
rect metal5 $outer_left $outer_bottom $outer_right $outer_top

# PORTS
box values 0 0 0 0
set index 1
foreach {name layer x1 y1 y2} [list \
    RAMP metal4 $outer_left $y_bus_bottom $y_bus_top \
    VSSA metal5 $outer_left $exit_top $outer_top] {
    area $x1 $y1 [expr {$x1 + 2.0}] $y2
    label $name c $layer
    port make $index
    incr index
}

save ws_cout
gds write ws_cout
quit -noprompt
