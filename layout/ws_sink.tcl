# Drawn with the kit's nfet_01v8 and pfet_01v8 generators and guard ring, then flattened
# so that the block is one cell with no generated subcells beside it in build/layout.

source [file join [file dirname [info script]] primitives.tcl]

set P 42.0                                ;# unit pitch, both rows
set YM 8.4                                ;# main half-rows centred at -YM and +YM
set YC 26.0                               ;# cascode row centre
set RING {-148.0 -17.6 148.0 32.4}        ;# guard ring contact centrelines

# Slot order of the common centroid: the output unit sits on the centroid of the
# four input units, with a dummy unit at either end.
set SLOTS {dummy in in out in in dummy}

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
ptap $rl $rr 0.0                          ;# between the main half-rows
ptap $rl $rr 17.5                         ;# between the main and cascode rows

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
rect metal2 [expr {[slot_x 3] + 2.9}] 19.1 13.7 19.5                        ;# FB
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
rect metal2 -12.78 [expr {$YC + 3.1}] 12.78 [expr {$YC + 3.5}]             ;# OUT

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
rect metal3 -0.2 [expr {$YC + 3.1}] 0.2 [expr {$rt + 1.0}]                  ;# OUT

# BOOSTER
# Above the ring, over the output unit, so that XOUT and XIN each reach their gate on one
# metal3 riser from the cascode source buses. The loads lie just above the ring, which is
# their substrate tap, and the pair and the tail above them in wells of their own, each
# with its own tap strip. Both pairs sit side by side in the same orientation, between
# dummies. NMOS gates are contacted below and PMOS gates above, because a drain column
# cannot pass an L=2 or L=4 gate contact, and so the drains meet in straight columns.
proc device {kind w l nf contact} {
    set key $kind,$w,$l,$nf,$contact
    if {[info exists ::devices($key)]} {return $::devices($key)}
    lassign [generated ${kind}_01v8 $w $l $nf $contact \
        [expr {$kind eq "pfet" ? "pdiff" : "ndiff"}] ws_sink_draft] \
        cell dx1 dy1 dx2 dy2 px1 py1 px2 py2
    set ::devices($key) [dict create cell $cell \
        x [expr {($dx1 + $dx2) * 0.0025}] y [expr {$dy1 * 0.005}] \
        strip [list [expr {$px1 * 0.005 - 0.03}] [expr {$py1 * 0.005 - 0.03 - $dy1 * 0.005}] \
                    [expr {$px2 * 0.005 + 0.03}] [expr {$py2 * 0.005 + 0.03 - $dy1 * 0.005}]]]
    return $::devices($key)
}

# Places a device with its diffusion centred on x and its bottom edge on y, and returns
# its gate strip as {x1 y1 x2 y2}.
proc place {kind w l nf contact x y} {
    set d [device $kind $w $l $nf $contact]
    box values 0 0 0 0
    getcell [dict get $d cell] child 0 0 parent \
        [expr {round(($x - [dict get $d x]) / 0.005)}] [expr {round(($y - [dict get $d y]) / 0.005)}]
    lassign [dict get $d strip] x1 y1 x2 y2
    return [list [expr {$x + $x1 - [dict get $d x]}] [expr {$y + $y1}] \
                 [expr {$x + $x2 - [dict get $d x]}] [expr {$y + $y2}]]
}

set y_load 33.4                           ;# NMOS diffusion bottom, 0.75 um over the ring metal
set y_pmos 36.2                           ;# PMOS diffusion bottom, its well 0.49 um over the loads
set y_bt_tap 41.5
set y_vdda_tap 39.6
set y_bt 36.8                             ;# BT bus
set y_gate_via 40.9
set load_column 2.145                     ;# S and D columns from the diffusion centre, L=4
set pair_column 1.145                     ;# L=2
set load_x {11.0 17.0 23.0 29.0}
set pair_x {12.0 18.0 24.0 30.0}
set tail_x 37.0

load ws_sink_draft -silent

# loads, MLA under MBA and MLB under MBB, the drain columns aligned
foreach x $load_x role {dummy MLA MLB dummy} {
    set strip($role) [place nfet 2 4 1 bottom $x $y_load]
    set source [expr {$x - $load_column}]
    set drain [expr {$x + $load_column}]
    if {$role eq "dummy"} {
        rect metal1 [expr {$x - 2.26}] $rt [expr {$x + 2.26}] [expr {$y_load + 0.3}]
        continue
    }
    via1 $source [expr {$y_load + 1.0}]
    via1 $source $rt
    rect metal2 [expr {$source - 0.2}] $rt [expr {$source + 0.2}] [expr {$y_load + 1.0}]   ;# VSSA
    rect metal1 [expr {$drain - 0.115}] [expr {$y_load + 1.9}] [expr {$drain + 0.115}] [expr {$y_pmos + 0.1}]
}
lassign $strip(MLA) x1 y1
lassign $strip(MLB) - - x2 y2
rect metal1 $x1 $y1 $x2 $y2                                                      ;# BD gates
set x [lindex $load_x 2]
rect metal1 [expr {$x + 1.8}] $y1 [expr {$x + $load_column + 0.115}] [expr {$y_load + 0.3}]   ;# MLB diode

# pair in a well on BT, MBA on XOUT, MBB on XIN
foreach x $pair_x role {dummy MBA MBB dummy} {
    lassign [place pfet 4 2 1 top $x $y_pmos] - - - strip_top
    if {$role eq "dummy"} {
        rect metal1 [expr {$x - 1.26}] [expr {$y_pmos + 3.7}] [expr {$x + 1.26}] $y_bt_tap
        via1 [expr {$x - $pair_column}] $y_bt
        via1 [expr {$x + $pair_column}] $y_bt
        continue
    }
    via1 [expr {$x - $pair_column}] $y_bt
    rect metal1 [expr {$x - 0.2}] [expr {$strip_top - 0.2}] [expr {$x + 0.2}] [expr {$y_gate_via + 0.2}]
    stack $x $y_gate_via
}
set left [expr {[lindex $pair_x 0] - 1.26}]
set right [expr {[lindex $pair_x end] + 1.26}]
ntap [expr {$left + 0.26}] [expr {$right - 0.26}] $y_bt_tap
rect metal1 $left [expr {$y_bt_tap - 0.2}] $right [expr {$y_bt_tap + 0.2}]
rect nwell [expr {$left - 0.34}] [expr {$y_pmos - 0.31}] [expr {$right + 0.34}] [expr {$y_bt_tap + 0.4}]

# tail: MBT1 and MBT2 as two fingers, sources outside, in a well on VDDA
lassign [place pfet 2 2 2 top $tail_x $y_pmos] - - - strip_top
via1 $tail_x $y_bt
foreach c {-2.29 2.29} {
    set x [expr {$tail_x + $c}]
    via1 $x [expr {$y_pmos + 1.5}]
    via1 $x $y_vdda_tap
    rect metal2 [expr {$x - 0.2}] [expr {$y_pmos + 1.5}] [expr {$x + 0.2}] $y_vdda_tap   ;# VDDA
}
rect metal1 [expr {$tail_x - 0.2}] [expr {$strip_top - 0.2}] [expr {$tail_x + 0.2}] [expr {$strip_top + 0.4}]   ;# VBP
ntap [expr {$tail_x - 2.3}] [expr {$tail_x + 2.3}] $y_vdda_tap
rect metal1 [expr {$tail_x - 2.56}] [expr {$y_vdda_tap - 0.2}] [expr {$tail_x + 2.56}] [expr {$y_vdda_tap + 0.2}]
rect nwell [expr {$tail_x - 2.8}] [expr {$y_pmos - 0.31}] [expr {$tail_x + 2.8}] [expr {$y_vdda_tap + 0.4}]

set x [expr {[lindex $pair_x 0] - $pair_column}]
rect metal2 [expr {$x - 0.2}] [expr {$y_bt - 0.2}] [expr {$tail_x + 0.2}] [expr {$y_bt + 0.2}]   ;# BT

# inputs and the cascode gate
foreach x [lrange $pair_x 1 2] {
    via2 $x [expr {$YC - 3.0}]
    rect metal3 [expr {$x - 0.2}] [expr {$YC - 3.2}] [expr {$x + 0.2}] [expr {$y_gate_via + 0.2}]   ;# XOUT, XIN
}
via2 13.5 19.3
rect metal3 13.3 19.1 13.7 [expr {$y_load + 2.4}]                               ;# FB

# FLAT CELL AND PORTS
set vcg_x [expr {[lindex $load_x 1] + $load_column}]
flatten ws_sink
load ws_sink
set index 1
foreach {name layer x1 y1 x2 y2} [list \
    VDDA metal1 [expr {$tail_x + 1.8}] [expr {$y_vdda_tap - 0.2}] [expr {$tail_x + 2.56}] [expr {$y_vdda_tap + 0.2}] \
    VSSA metal1 -1.0 [expr {$rb - 0.25}] 1.0 [expr {$rb + 0.25}] \
    VBP  metal1 [expr {$tail_x - 0.2}] [expr {$strip_top + 0.05}] [expr {$tail_x + 0.2}] [expr {$strip_top + 0.4}] \
    VBC  metal2 [expr {$rl - 1.0}] 20.0 [expr {$rl - 0.6}] 20.4 \
    IIN  metal2 [expr {$rl - 1.0}] 18.2 [expr {$rl - 0.6}] 18.6 \
    OUT  metal3 -0.2 [expr {$rt + 0.6}] 0.2 [expr {$rt + 1.0}] \
    VCG  metal1 [expr {$vcg_x - 0.115}] [expr {$y_load + 2.0}] [expr {$vcg_x + 0.115}] [expr {$y_pmos - 0.1}] \
    FB   metal3 13.3 [expr {$y_load + 2.0}] 13.7 [expr {$y_load + 2.4}]] {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    incr index
}

select top cell
drc style drc(full)
drc check
drc catchup
puts "ws_sink: [drc list count total] Magic DRC errors"
save ws_sink
gds write ws_sink
quit -noprompt
