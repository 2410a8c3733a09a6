source [file join [file dirname [info script]] primitives.tcl]

# SIZES
set pair_w 20.0             ;# pair fingers: the TAIL taps above and below reach the middle (LU.3)
set cascode_w 25.0          ;# W=200 L=1 as eight fingers a side, in groups of four
set load_w 20.0             ;# W=40 L=8 as two fingers a side
set dummy_gap 0.8

# Gate order of the input pair and of the L=8 loads, left to right. A is the VCTRL side
# (drain MIR), B the FB side (drain VPARK).
set pair_order {A B B A}
set cascode_groups {A B B A}

# DEVICES
# Each device is the kit's generator, placed by the centre of its diffusion. Its gate
# contact strip is measured once from the generated cell.
proc device {kind w l nf contact} {
    set key $kind,$w,$l,$nf,$contact
    if {![info exists ::devices($key)]} {
        lassign [generated $kind $w $l $nf $contact \
            [expr {[string match pfet* $kind] ? "pdiff" : "ndiff"}] park_draft] \
            cell dx1 dy1 dx2 dy2 px1 py1 px2 py2
        set xc [expr {($dx1 + $dx2) * 0.0025}]
        set yc [expr {($dy1 + $dy2) * 0.0025}]
        set ::devices($key) [list $cell $xc $yc \
            [expr {$py1 * 0.005 - 0.03 - $yc}] [expr {$py2 * 0.005 + 0.03 - $yc}]]
    }
    return $::devices($key)
}

# Places a device with its diffusion centred on (x, y); returns the gate strip's y range.
proc place {kind w l nf contact x y} {
    lassign [device $kind $w $l $nf $contact] cell xc yc low high
    box values 0 0 0 0
    getcell $cell child 0 0 parent \
        [expr {round(($x - $xc) / 0.005)}] [expr {round(($y - $yc) / 0.005)}]
    return [list [expr {$y + $low}] [expr {$y + $high}]]
}

proc column {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

# A dummy on a diffusion of its own, gate contacted on the side given, every terminal tied
# on metal1 to its outer column, which runs from y1 to y2.
proc dummy {kind w l contact x y y1 y2} {
    lassign [place $kind $w $l 1 $contact $x $y] s1 s2
    set half [expr {$l / 2.0 + 0.145}]
    rect metal1 [expr {$x - $half - 0.115}] $s1 [expr {$x + $half + 0.115}] $s2
    foreach c [list [expr {$x - $half}] [expr {$x + $half}]] {
        column $c $y [expr {$contact eq "top" ? $s2 : $s1}]
        column $c $y1 $y2
    }
}

load park_draft -silent

# INPUT PAIR
# One diffusion of four L=8 fingers, MIR TAIL VPARK TAIL MIR, so that each side has one
# finger of either current direction. Side A is contacted on top, side B below.
set pitch [expr {8 + 0.29}]
set y_pair 0.0
set pair_columns {}
for {set k 0} {$k <= 4} {incr k} {lappend pair_columns [expr {($k - 2) * $pitch}]}
foreach side $pair_order k {0 1 2 3} {
    set x [expr {($k - 1.5) * $pitch}]
    set strip($side) [place pfet_01v8_lvt $pair_w 8 1 [expr {$side eq "A" ? "top" : "bottom"}] $x $y_pair]
}
set x_pair_right [expr {2 * $pitch + 0.145}]
set y_vctrl [expr {[lindex $strip(A) 1] + 0.3}]
set y_fb [expr {[lindex $strip(B) 0] - 0.3}]
set y_tail_top [expr {$y_vctrl + 0.75}]
set y_tail_bottom [expr {$y_fb - 0.75}]

# gates: A by one via each onto the VCTRL bus, B joined on metal1 and onto the FB bus
foreach k {0 3} {
    set x [expr {($k - 1.5) * $pitch}]
    lassign $strip(A) y1 y2
    rect metal1 [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y_vctrl
    via1 $x $y_vctrl
}
lassign $strip(B) y1 y2
rect metal1 [expr {-0.5 * $pitch - 3.92}] $y1 [expr {0.5 * $pitch + 3.92}] $y2
rect metal1 -0.18 $y_fb 0.18 $y2
via1 0.0 $y_fb

# dummies, every terminal on TAIL
set dummy_x [expr {$x_pair_right + $dummy_gap + 4.29}]
foreach side {-1 1} {
    dummy pfet_01v8_lvt $pair_w 8 top [expr {$side * $dummy_x}] $y_pair $y_tail_bottom $y_tail_top
}
set x_pair_edge [expr {$dummy_x + 4.29 + 0.3}]

# pair buses over the diffusion
set y_mir_pair [expr {$y_pair + 5.0}]
set y_vpark_pair [expr {$y_pair - 5.0}]
foreach x $pair_columns net {MIR TAIL VPARK TAIL MIR} {
    switch $net {
        MIR {via1 $x $y_mir_pair}
        TAIL {via1 $x $y_pair}
        VPARK {via1 $x $y_vpark_pair}
    }
}
bus metal2 [lindex $pair_columns 0] [lindex $pair_columns 4] $y_mir_pair
bus metal2 [lindex $pair_columns 0] [lindex $pair_columns 4] $y_vpark_pair
set dummy_columns [list [expr {-$dummy_x - 4.145}] [expr {$dummy_x + 4.145}]]
foreach x $dummy_columns {via1 $x $y_pair}
bus metal2 [lindex $dummy_columns 0] [lindex $dummy_columns 1] $y_pair

# TAIL taps and well
foreach y [list $y_tail_top $y_tail_bottom] {
    ntap [expr {-$x_pair_edge + 0.3}] [expr {$x_pair_edge - 0.3}] $y
    rect metal1 [expr {-$x_pair_edge}] [expr {$y - 0.3}] $x_pair_edge [expr {$y + 0.3}]
}
rect nwell [expr {-$x_pair_edge - 0.5}] [expr {$y_tail_bottom - 0.6}] [expr {$x_pair_edge + 0.5}] [expr {$y_tail_top + 0.6}]

# TAIL SOURCE
# MT between two shorted dummies, each a unit on a diffusion of its own as in ws_bias,
# in a well of its own on VDDA. MT's drain drops to the upper TAIL rail and its source
# rises to the VDDA rail on metal2, past its own gate strip.
set x_mt -3.2
set y_mt [expr {$y_tail_top + 0.6 + 1.4 + 2.0}]
lassign [place pfet_01v8 2 2 1 top $x_mt $y_mt] y1 y2
set y_vbp [expr {($y1 + $y2) / 2.0}]
set y_vdda [expr {$y2 + 1.0}]
column [expr {$x_mt - 1.145}] $y_tail_top $y_mt
foreach side {-1 1} {
    dummy pfet_01v8 2 2 top [expr {$x_mt + $side * 3.2}] $y_mt $y_mt $y_vdda
}
set x_mt_source [expr {$x_mt + 1.145}]
via1 $x_mt_source $y_mt
rect metal2 [expr {$x_mt_source - 0.15}] $y_mt [expr {$x_mt_source + 0.15}] $y_vdda
via1 $x_mt_source $y_vdda
via1 $x_mt $y_vbp
ntap [expr {$x_mt - 4.5}] [expr {$x_mt + 4.5}] $y_vdda
rect nwell [expr {$x_mt - 5.3}] [expr {$y_mt - 1.6}] [expr {$x_mt + 5.3}] [expr {$y_vdda + 0.6}]

# NMOS CASCODE SEGMENTS
# MNA2 and MNB2: four groups of four W=25 L=1 fingers, A B B A, each group on a diffusion
# of its own with its sources (NA or NB) on the outer columns.
set y_ptap1 [expr {$y_tail_bottom - 0.6 - 1.0}]
set y_cascode [expr {$y_ptap1 - 1.3 - $cascode_w / 2.0}]
set group_span [expr {4 * 1.29}]
set group_gap 1.0
set cascode_left [expr {-(4 * $group_span + 3 * $group_gap) / 2.0}]
set cascode_right [expr {-$cascode_left}]
set y_cascode_bus(DB) [expr {$y_cascode + 7.5}]
set y_cascode_bus(DA) [expr {$y_cascode + 2.5}]
set y_cascode_bus(SA) [expr {$y_cascode - 2.5}]
set y_cascode_bus(SB) [expr {$y_cascode - 7.5}]
foreach side $cascode_groups g {0 1 2 3} {
    set x0 [expr {$cascode_left + $g * ($group_span + $group_gap)}]
    lassign [place nfet_01v8 $cascode_w 1 4 top [expr {$x0 + $group_span / 2.0}] $y_cascode] y1 y2
    for {set k 0} {$k <= 4} {incr k} {
        via1 [expr {$x0 + $k * 1.29}] $y_cascode_bus([expr {$k % 2 ? "D" : "S"}]$side)
    }
}
set y_cascode_gate [expr {($y1 + $y2) / 2.0}]
rect metal1 [expr {$cascode_left + 0.165}] $y1 [expr {$cascode_right - 0.165}] $y2    ;# MIR
foreach net {DA DB SA SB} {
    bus metal2 $cascode_left $cascode_right $y_cascode_bus($net)
}
set y_ptap2 [expr {$y_cascode - $cascode_w / 2.0 - 0.8}]
foreach side {-1 1} {
    set x [expr {$side * ($cascode_right + $group_gap + 0.645)}]
    dummy nfet_01v8 $cascode_w 1 top $x $y_cascode $y_ptap2 $y_ptap1
}

# NMOS LOADS
# MNA1 and MNB1: one diffusion of four W=20 L=8 fingers, NA VSSA NB VSSA NA, the same
# order as the pair, with a shorted dummy at each end.
set y_load [expr {$y_ptap2 - 1.3 - $load_w / 2.0}]
lassign [place nfet_01v8 $load_w 8 4 top 0.0 $y_load] y1 y2
set y_load_gate [expr {($y1 + $y2) / 2.0}]
rect metal1 [expr {-2 * $pitch + 0.165}] $y1 [expr {2 * $pitch - 0.165}] $y2          ;# MIR
set y_ptap3 [expr {$y_load - $load_w / 2.0 - 0.8}]
set y_load_bus(NA) [expr {$y_load + 4.0}]
set y_load_bus(NB) [expr {$y_load - 4.0}]
foreach x $pair_columns net {NA VSSA NB VSSA NA} {
    if {$net eq "VSSA"} {
        column $x $y_ptap3 $y_load
    } else {
        via1 $x $y_load_bus($net)
    }
}
bus metal2 [lindex $pair_columns 0] [lindex $pair_columns 4] $y_load_bus(NA)
bus metal2 [lindex $pair_columns 0] [lindex $pair_columns 4] $y_load_bus(NB)
foreach side {-1 1} {
    dummy nfet_01v8 $load_w 8 top [expr {$side * $dummy_x}] $y_load $y_ptap3 $y_ptap2
}

# VSSA TAPS AND RAILS
set x_rail [expr {$x_pair_edge + 1.0}]
foreach y [list $y_ptap1 $y_ptap2 $y_ptap3] {
    metal_ptap [expr {-$x_rail}] $x_rail $y
    rect metal1 [expr {-$x_rail - 0.3}] [expr {$y - 0.3}] [expr {$x_rail + 0.3}] [expr {$y + 0.3}]
}
foreach side {-1 1} {
    set x [expr {$side * $x_rail}]
    rect metal1 [expr {$x - 0.3}] [expr {$y_ptap3 - 0.3}] [expr {$x + 0.3}] [expr {$y_ptap1 + 0.3}]
}

# RISERS
# MIR runs from the pair's drain bus through the cascode drains to both gate strips.
# VPARK drops from the pair to the B cascodes, NA and NB from the cascodes to the loads.
set x_mir 3.0
set x_vpark 0.0
set x_na -3.0
set x_nb -6.0
via2 $x_mir $y_mir_pair
via2 $x_mir $y_cascode_bus(DA)
stack $x_mir $y_cascode_gate
stack $x_mir $y_load_gate
riser $x_mir $y_mir_pair $y_load_gate
via2 $x_vpark $y_vpark_pair
via2 $x_vpark $y_cascode_bus(DB)
riser $x_vpark $y_vpark_pair $y_cascode_bus(DB)
via2 $x_na $y_cascode_bus(SA)
via2 $x_na $y_load_bus(NA)
riser $x_na $y_cascode_bus(SA) $y_load_bus(NA)
via2 $x_nb $y_cascode_bus(SB)
via2 $x_nb $y_load_bus(NB)
riser $x_nb $y_cascode_bus(SB) $y_load_bus(NB)

# PORTS
# VCTRL, FB and VBP leave on metal2 at the left edge, VDDA and VSSA on their rails, and
# VPARK on its riser.
set x_left [expr {-$x_rail - 0.3}]
bus metal2 $x_left [expr {1.5 * $pitch}] $y_vctrl
bus metal2 $x_left 0.0 $y_fb
bus metal2 $x_left $x_mt $y_vbp
rect metal1 $x_left [expr {$y_vdda - 0.3}] [expr {$x_mt + 4.5}] [expr {$y_vdda + 0.3}]

flatten ws_park
load ws_park
box values 0 0 0 0
set index 1
foreach {name layer x1 y1 x2 y2} [list \
    VDDA  metal1 $x_left [expr {$y_vdda - 0.3}] [expr {$x_left + 1.0}] [expr {$y_vdda + 0.3}] \
    VSSA  metal1 $x_left [expr {$y_ptap3 - 0.3}] [expr {$x_left + 0.6}] [expr {$y_ptap3 + 0.3}] \
    VBP   metal2 $x_left [expr {$y_vbp - 0.18}] [expr {$x_left + 0.5}] [expr {$y_vbp + 0.18}] \
    VCTRL metal2 $x_left [expr {$y_vctrl - 0.18}] [expr {$x_left + 0.5}] [expr {$y_vctrl + 0.18}] \
    VPARK metal3 [expr {$x_vpark - 0.2}] [expr {$y_cascode_bus(DB) - 0.19}] [expr {$x_vpark + 0.2}] [expr {$y_cascode_bus(DB) + 0.19}] \
    FB    metal2 $x_left [expr {$y_fb - 0.18}] [expr {$x_left + 0.5}] [expr {$y_fb + 0.18}]] {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    incr index
}

select top cell
drc style drc(full)
drc check
drc catchup
puts "ws_park: [drc list count total] Magic DRC errors"
save ws_park
gds write ws_park
quit -noprompt
