# Drawn with the kit's nfet_01v8 generator and guard ring, then flattened so that the
# block is one cell with no generated subcells beside it in build/layout.

set P 42.0                                ;# unit pitch, both rows
set YM 8.4                                ;# main half-rows centred at -YM and +YM
set YC 26.0                               ;# cascode row centre
set RING {-148.0 -17.6 148.0 32.4}        ;# guard ring contact centrelines

# Slot order of the common centroid: the output unit sits on the centroid of the
# four input units, with a dummy unit at either end.
set SLOTS {dummy in in out in in dummy}

proc area {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    area [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    area [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc mcon {x y} {
    area [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    sky130::mcon_draw vert
}

proc tap {x1 x2 y} {
    area $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    sky130::subconn_draw
}

proc slot_x {s} {
    return [expr {($s - 3) * $::P}]
}

# DEVICES
# Each main device is two W=15 L=20 fingers, one in each half-row, so that a substrate
# tap between the half-rows keeps every point of diffusion within the 15 um latch-up
# reach (LU.2). A half-row unit is X | A | MID | B | S on one diffusion, the two gates
# in series, with its gates contacted on the outer side. The cascode unit is six W=10
# L=6 fingers with sources on the even columns and gates contacted below.
foreach {cell params} {
    ws_sink_low  {w 15 l 20 nf 2 guard 0 topc 0 botc 1}
    ws_sink_high {w 15 l 20 nf 2 guard 0 topc 1 botc 0}
    ws_sink_casc {w 10 l 6 nf 6 guard 0 topc 0 botc 1}
} {
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] $params]
}

load ws_sink_draft -silent
for {set s 0} {$s < 7} {incr s} {
    set x [slot_x $s]
    box values 0 0 0 0
    getcell ws_sink_low child 0 0 parent ${x}um -${YM}um
    getcell ws_sink_high child 0 0 parent ${x}um ${YM}um
    getcell ws_sink_casc child 0 0 parent ${x}um ${YC}um
}

# SUBSTRATE TAPS ON VSSA
lassign $RING rl rb rr rt
area [expr {($rl + $rr) / 2}] [expr {($rb + $rt) / 2}] [expr {($rl + $rr) / 2}] [expr {($rb + $rt) / 2}]
sky130::guard_ring [expr {$rr - $rl}] [expr {$rt - $rb}] [dict merge $sky130::ruleset {
    plus_diff_type psd plus_contact_type psc sub_type psub
    full_metal 1 viagb 90 viagt 90 viagl 90 viagr 90}]
rect metal1 [expr {$rl - 0.25}] [expr {$rb - 0.25}] [expr {$rr + 0.25}] [expr {$rb + 0.25}]
rect metal1 [expr {$rl - 0.25}] [expr {$rt - 0.25}] [expr {$rr + 0.25}] [expr {$rt + 0.25}]
rect metal1 [expr {$rl - 0.25}] [expr {$rb - 0.25}] [expr {$rl + 0.25}] [expr {$rt + 0.25}]
rect metal1 [expr {$rr - 0.25}] [expr {$rb - 0.25}] [expr {$rr + 0.25}] [expr {$rt + 0.25}]
tap $rl $rr 0.0                           ;# between the main half-rows
tap $rl $rr 17.5                          ;# between the main and cascode rows

# MAIN ROWS
# Columns at x - 20.29 (X), x (MID) and x + 20.29 (S) run through both half-rows;
# gate strips at y +-(15.905 to 16.135).
rect metal2 $rl -1.0 $rr 1.0                                            ;# VSSA
via1 [expr {$rl + 0.1}] 0.0
via1 [expr {$rr - 0.1}] 0.0
for {set s 0} {$s < 7} {incr s} {
    set x [slot_x $s]
    set role [lindex $SLOTS $s]
    set columns [list [expr {$x - 20.29}] $x [expr {$x + 20.29}]]
    foreach c $columns {
        rect metal1 [expr {$c - 0.115}] -0.8 [expr {$c + 0.115}] 0.8
    }
    if {$role eq "dummy"} {
        foreach c $columns {
            mcon $c 0.0
        }
        set edge [expr {$s == 0 ? $rl : $rr}]
        foreach y {15.905 -16.135} {
            rect metal1 [expr {min($edge, $x)}] $y [expr {max($edge, $x)}] [expr {$y + 0.23}]
            rect metal1 [expr {$x - 20.125}] $y [expr {$x + 20.125}] [expr {$y + 0.23}]
        }
        continue
    }
    lassign $columns cx cm cs
    mcon $cs 0.0
    via1 $cs 0.5
    foreach g [list [expr {$x - 10.145}] [expr {$x + 10.145}]] {
        rect metal1 [expr {$g - 0.2}] 15.905 [expr {$g + 0.2}] 16.73
        via1 $g 16.6
        rect metal1 [expr {$g - 0.2}] -16.73 [expr {$g + 0.2}] -15.905
        via1 $g -16.6
    }
    if {$role eq "in"} {
        via1 $cm -8.0
        via1 $cx 8.0
    } else {
        via1 $cx 12.0
        via2 $cx 12.0
    }
}

# main buses
rect metal2 [expr {[slot_x 1] - 0.25}] -8.25 [expr {[slot_x 5] + 0.25}] -7.75   ;# MIDIN
rect metal2 [expr {[slot_x 1] - 20.54}] 7.75 [expr {[slot_x 5] - 20.04}] 8.25  ;# XIN
foreach y {16.6 -16.6} {
    rect metal2 [expr {[slot_x 1] - 10.4}] [expr {$y - 0.2}] [expr {[slot_x 5] + 10.4}] [expr {$y + 0.2}]   ;# IIN gates
}

# CASCODE ROW
# Columns at x + 6.29 (k - 3), gate strips at y YC - 5.235 to YC - 5.005.
set ys [expr {$YC - 5.235}]
for {set s 0} {$s < 7} {incr s} {
    set x [slot_x $s]
    set role [lindex $SLOTS $s]
    rect metal1 [expr {$x - 18.705}] $ys [expr {$x + 18.705}] [expr {$ys + 0.23}]
    if {$role eq "dummy"} {
        for {set k 0} {$k < 7} {incr k} {
            set c [expr {$x + 6.29 * ($k - 3)}]
            rect metal1 [expr {$c - 0.115}] [expr {$YC + 5.0}] [expr {$c + 0.115}] $rt
        }
        set edge [expr {$s == 0 ? $rl : $rr}]
        rect metal1 [expr {min($edge, $x)}] $ys [expr {max($edge, $x)}] [expr {$ys + 0.23}]
        continue
    }
    if {$role eq "in"} {
        rect metal1 [expr {$x - 0.2}] 20.07 [expr {$x + 0.2}] [expr {$ys + 0.1}]
        via1 $x 20.2
    } else {
        rect metal1 [expr {$x + 2.945}] 19.17 [expr {$x + 3.345}] [expr {$ys + 0.1}]
        via1 [expr {$x + 3.145}] 19.3
    }
    for {set k 0} {$k < 7} {incr k} {
        set c [expr {$x + 6.29 * ($k - 3)}]
        if {$k % 2 == 0} {
            via1 $c [expr {$YC - 3.0}]
        } else {
            via1 $c [expr {$YC + 3.3}]
        }
    }
}

# cascode buses
# The IIN feed joins the two input halves below the cascodes, so that the ramp side
# of the output cascode meets no IIN wire.
rect metal2 [expr {$rl - 1.0}] 18.2 60.2 18.6                               ;# IIN feed
rect metal2 [expr {$rl - 1.0}] 20.0 [expr {[slot_x 5] + 0.3}] 20.4          ;# VBC
rect metal2 [expr {[slot_x 3] + 2.9}] 19.1 [expr {$rr + 1.0}] 19.5          ;# VCG
foreach side {-1 1} {
    set near [expr {$side * ([slot_x 4] - 18.87)}]
    set far [expr {$side * ([slot_x 5] + 18.87)}]
    set y [expr {$YC - 3.0}]
    rect metal2 [expr {min($near, $far) - 0.2}] [expr {$y - 0.2}] [expr {max($near, $far) + 0.2}] [expr {$y + 0.2}]   ;# XIN
    set near [expr {$side * ([slot_x 4] - 12.58)}]
    set far [expr {$side * ([slot_x 5] + 12.58)}]
    set y [expr {$YC + 3.3}]
    rect metal2 [expr {min($near, $far) - 0.2}] [expr {$y - 0.2}] [expr {max($near, $far) + 0.2}] [expr {$y + 0.2}]   ;# IIN
}
rect metal2 -20.5 [expr {$YC - 3.2}] 19.07 [expr {$YC - 2.8}]              ;# XOUT
rect metal2 -12.78 [expr {$YC + 3.1}] 12.78 [expr {$YC + 3.5}]             ;# RAMP

# RISERS
# XIN of each input half drops between its first two units. Both IIN risers take the
# cascode drains to the feed, and only the left one goes on to the gate buses, so no
# drain current flows along a gate bus.
foreach side {-1 1} {
    set x [expr {$side * 63.0}]
    via2 $x 8.0
    via2 $x [expr {$YC - 3.0}]
    rect metal3 [expr {$x - 0.2}] 7.8 [expr {$x + 0.2}] [expr {$YC - 2.8}]
    set x [expr {$side * 60.0}]
    via2 $x 18.4
    via2 $x [expr {$YC + 3.3}]
    rect metal3 [expr {$x - 0.2}] 18.2 [expr {$x + 0.2}] [expr {$YC + 3.5}]
}
via2 -60.0 16.6
via2 -60.0 -16.6
rect metal3 -60.2 -16.8 -59.8 18.6                                          ;# IIN to gates
via2 -20.29 [expr {$YC - 3.0}]
rect metal3 -20.49 11.8 -20.09 [expr {$YC - 2.8}]                           ;# XOUT
via2 0 [expr {$YC + 3.3}]
rect metal3 -0.2 [expr {$YC + 3.1}] 0.2 [expr {$rt + 1.0}]                  ;# RAMP

# FLAT CELL AND PORTS
flatten ws_sink
load ws_sink
foreach {name layer x1 y1 x2 y2} [list \
    VSSA metal1 -1.0 [expr {$rb - 0.25}] 1.0 [expr {$rb + 0.25}] \
    IIN  metal2 [expr {$rl - 1.0}] 18.2 [expr {$rl - 0.6}] 18.6 \
    RAMP metal3 -0.2 [expr {$rt + 0.6}] 0.2 [expr {$rt + 1.0}] \
    VBC  metal2 [expr {$rl - 1.0}] 20.0 [expr {$rl - 0.6}] 20.4 \
    VCG  metal2 [expr {$rr + 0.6}] 19.1 [expr {$rr + 1.0}] 19.5] {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

select top cell
drc style drc(full)
drc check
drc catchup
puts "ws_sink: [drc list count total] Magic DRC errors"
save ws_sink
gds write ws_sink
quit -noprompt
