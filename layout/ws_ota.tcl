# SIZES
set pair_w 25.0             ;# pair fingers: taps above and below reach the middle (LU.3)
set cascode_w 12.5          ;# NMOS L=1 fingers, 16 a side for W=200
set load_w 15.0             ;# NMOS L=20 half-rows, a tap on both sides of each (LU.2)
set tail_pitch 2.29
set load_pitch 20.29

# Stacks of the input pair, left to right: each unit is two stacks that share a TAIL
# column, every other unit mirrored, so that neighbouring units share a drain column.
set pair_units {AB BA AB BA AB BA AB BA}

proc area {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc rect {layer x1 y1 x2 y2} {
    area [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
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

# metal1 to metal3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc ntap {x1 x2 y} {
    rect nsubdiff [expr {$x1 - 0.12}] [expr {$y - 0.205}] [expr {$x2 + 0.12}] [expr {$y + 0.205}]
    rect nsubdiffcont $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect locali [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    area $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    sky130::mcon_draw
}

proc ptap {x1 x2 y} {
    area $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    sky130::subconn_draw
}

proc metal_ptap {x1 x2 y} {
    ptap $x1 $x2 $y
    area $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    sky130::mcon_draw
}

proc hbus {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.18}] [expr {$y - 0.18}] [expr {max($x1, $x2) + 0.18}] [expr {$y + 0.18}]
}

proc riser {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.19}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.19}]
}

# DEVICES
# Every device comes from the kit's generator as a cell of its own. Its diffusion and
# gate contacts are measured once, so that each is placed by its diffusion centre and
# its gate strip is found where the generator drew it.
proc device {kind w l nf contact {coverage 100}} {
    set key $kind,$w,$l,$nf,$contact,$coverage
    if {[info exists ::devices($key)]} {return $::devices($key)}
    set topc [expr {$contact eq "top"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 \
        w $w l $l nf $nf guard 0 topc $topc botc [expr {1 - $topc}] \
        diffcov $coverage viasrc $coverage viadrn $coverage]
    load $cell -silent
    box values -1000000 -1000000 1000000 1000000
    select area [expr {$kind eq "pfet" ? "pdiff" : "ndiff"}]
    lassign [select bbox] dx1 dy1 dx2 dy2
    select clear
    box values -1000000 -1000000 1000000 1000000
    select area polycont
    lassign [select bbox] px1 py1 px2 py2
    select clear
    load ota_draft -silent
    set ::devices($key) [dict create cell $cell \
        x [expr {($dx1 + $dx2) * 0.0025}] y [expr {($dy1 + $dy2) * 0.0025}] \
        strip_low [expr {$py1 * 0.005 - 0.03 - ($dy1 + $dy2) * 0.0025}] \
        strip_high [expr {$py2 * 0.005 + 0.03 - ($dy1 + $dy2) * 0.0025}]]
    return $::devices($key)
}

# Places a device with its diffusion centred on (x, y) and returns its gate strip.
proc place {kind w l nf contact x y {coverage 100}} {
    set d [device $kind $w $l $nf $contact $coverage]
    box values 0 0 0 0
    getcell [dict get $d cell] child 0 0 parent \
        [expr {round(($x - [dict get $d x]) / 0.005)}] [expr {round(($y - [dict get $d y]) / 0.005)}]
    return [list [expr {$y + [dict get $d strip_low]}] [expr {$y + [dict get $d strip_high]}]]
}

load ota_draft -silent

# INPUT PAIR
# One row, centred on y = 0. Stacks of side A (INP, drain DIODE) have their gates
# contacted on top, those of side B (INN, drain OUT) below, so that INP and INN run
# as mirror images. The end units put side A's drains at the row ends and every OUT
# column is shared by two stacks.
set columns {}
set gates {}
set x [expr {-[llength $pair_units] * (2 * 9.58) / 2.0}]
foreach unit $pair_units {
    lassign [split $unit ""] left right
    set names [list D$left P$left T P$right D$right]
    set steps [list 1 $left 8 $left 8 $right 1 $right]
    if {[llength $columns] == 0} {lappend columns [list $x [lindex $names 0]]}
    for {set k 0} {$k < 4} {incr k} {
        lassign [lrange $steps [expr {2 * $k}] [expr {2 * $k + 1}]] l side
        set next [expr {$x + $l + 0.29}]
        lappend gates [list [expr {($x + $next) / 2.0}] $l $side]
        set x $next
        lappend columns [list $x [lindex $names [expr {$k + 1}]]]
    }
}
set pair_right $x
set pair_left [lindex $columns 0 0]

# The L=1 drain segments are contacted over half their width, because the contact
# strip beside each gate is wiring capacitance on OUT and DIODE.
foreach gate $gates {
    lassign $gate x l side
    set contact [expr {$side eq "A" ? "top" : "bottom"}]
    set strip($side) [place pfet $pair_w $l 1 $contact $x 0.0 [expr {$l == 1 ? 50 : 100}]]
}

# dummies: a stack on its own diffusion at each end, every terminal on TAIL
set dummy_gap 0.8
set dummy_columns {}
foreach side {-1 1} {
    set near [expr {$side > 0 ? $pair_right + $dummy_gap : $pair_left - $dummy_gap}]
    set mid [expr {$near + $side * 1.29}]
    set far [expr {$mid + $side * 8.29}]
    place pfet $pair_w 1 1 top [expr {($near + $mid) / 2.0}] 0.0 50
    set dummy_strip [place pfet $pair_w 8 1 top [expr {($mid + $far) / 2.0}] 0.0]
    lappend dummy_columns $near $mid $far
    lassign $dummy_strip y1 y2
    rect metal1 [expr {$far - 0.115}] $y1 [expr {$near + $side * 0.115}] $y2
    foreach c [list $near $mid $far] {
        rect metal1 [expr {$c - 0.115}] 0.0 [expr {$c + 0.115}] $y2
    }
}
set pair_edge_left [expr {[lindex $dummy_columns 2] - 1.0}]
set pair_edge_right [expr {[lindex $dummy_columns 5] + 1.0}]

# pair buses on metal2, over the diffusion
set y_bus(PA) 8.5
set y_bus(DA) 4.0
set y_bus(T) 0.0
set y_bus(DB) -4.0
set y_bus(PB) -8.5
foreach net {T PA PB DA DB} {set span($net) {}}
foreach column $columns {
    lassign $column x net
    via1 $x $y_bus($net)
    lappend span($net) $x
}
foreach x $dummy_columns {
    via1 $x $y_bus(T)
}
lappend span(T) {*}$dummy_columns
foreach net {T PA PB DA DB} {
    set xs [lsort -real $span($net)]
    hbus metal2 [lindex $xs 0] [lindex $xs end] $y_bus($net)
}

# gate buses: the L=8 and L=1 strips of a stack are joined on metal1, and each stack
# reaches its bus through one via
foreach side {A B} sign {1 -1} {
    lassign $strip($side) y1 y2
    set y_gate_bus($side) [expr {$sign > 0 ? $y2 + 0.3 : $y1 - 0.3}]
    for {set k 0} {$k + 1 < [llength $gates]} {incr k} {
        lassign [lindex $gates $k] x1 l1 s1
        lassign [lindex $gates [expr {$k + 1}]] x2 l2 s2
        if {$s1 eq $side && $s2 eq $side} {
            rect metal1 [expr {$x1 - $l1 / 2.0 + 0.02}] $y1 [expr {$x2 + $l2 / 2.0 - 0.02}] $y2
        }
        if {$s1 eq $side && $l1 == 8} {
            rect metal1 [expr {$x1 - 0.18}] [expr {min($y1, $y_gate_bus($side))}] \
                [expr {$x1 + 0.18}] [expr {max($y2, $y_gate_bus($side))}]
            via1 $x1 $y_gate_bus($side)
        }
    }
    hbus metal2 $pair_left $pair_right $y_gate_bus($side)
}

# TAIL taps and well
set y_tail_tap_top [expr {$y_gate_bus(A) + 0.75}]
set y_tail_tap_bottom [expr {$y_gate_bus(B) - 0.75}]
foreach y [list $y_tail_tap_top $y_tail_tap_bottom] {
    ntap [expr {$pair_edge_left + 0.3}] [expr {$pair_edge_right - 0.3}] $y
}
rect metal1 $pair_edge_left [expr {$y_tail_tap_top - 0.2}] $pair_edge_right [expr {$y_tail_tap_top + 0.5}]
rect metal1 $pair_edge_left [expr {$y_tail_tap_bottom - 0.5}] $pair_edge_right [expr {$y_tail_tap_bottom + 0.2}]
set y_pair_well_top [expr {$y_tail_tap_top + 0.6}]
set y_pair_well_bottom [expr {$y_tail_tap_bottom - 0.6}]
rect nwell [expr {$pair_edge_left - 0.5}] $y_pair_well_bottom [expr {$pair_edge_right + 0.5}] $y_pair_well_top

# the dummies reach both TAIL rails
foreach k {0 3} {
    set x [lindex $dummy_columns [expr {$k + 2}]]
    rect metal1 [expr {$x - 0.115}] $y_tail_tap_bottom [expr {$x + 0.115}] $y_tail_tap_top
}

# TAIL CURRENT SOURCE
# Four W=2 L=2 fingers between shorted dummy fingers, in a well of their own on VDDA.
set y_tail [expr {$y_pair_well_top + 3.0}]
set tail_strip [place pfet 2 2 6 top 0.0 $y_tail]
lassign $tail_strip y1 y2
set y_vbp [expr {$y2 + 0.3}]
set y_vdda_tap [expr {$y_vbp + 0.75}]
set tail_x {}
for {set k 0} {$k <= 6} {incr k} {lappend tail_x [expr {($k - 3) * $tail_pitch}]}
rect metal1 [expr {-1.5 * $tail_pitch - 0.98}] $y1 [expr {1.5 * $tail_pitch + 0.98}] $y2    ;# VBP
foreach x {-1.145 1.145} {
    rect metal1 [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y_vbp
    via1 $x $y_vbp
}
foreach k {0 6} g {-2.5 2.5} {
    set x [lindex $tail_x $k]
    set gx [expr {$g * $tail_pitch}]
    rect metal1 [expr {min($x, $gx) - 0.98}] $y1 [expr {max($x, $gx) + 0.98}] $y2
    rect metal1 [expr {$x - 0.115}] [expr {$y_tail + 0.8}] [expr {$x + 0.115}] $y2
}
foreach k {2 4} {
    set x [lindex $tail_x $k]
    rect metal1 [expr {$x - 0.115}] [expr {$y_tail_tap_top}] [expr {$x + 0.115}] [expr {$y_tail - 0.8}]
}
set y_vdda_bus $y_tail
foreach k {0 1 3 5 6} {
    via1 [lindex $tail_x $k] $y_vdda_bus
}
set x_vdda_drop [expr {[lindex $tail_x 6] + 1.5}]
hbus metal2 [lindex $tail_x 0] $x_vdda_drop $y_vdda_bus
via1 $x_vdda_drop $y_vdda_bus
rect metal1 [expr {$x_vdda_drop - 0.18}] $y_vdda_bus [expr {$x_vdda_drop + 0.18}] $y_vdda_tap
ntap [expr {[lindex $tail_x 0] - 0.5}] [expr {[lindex $tail_x 6] + 0.5}] $y_vdda_tap
rect nwell [expr {[lindex $tail_x 0] - 1.8}] [expr {$y_tail - 1.6}] [expr {$x_vdda_drop + 0.8}] [expr {$y_vdda_tap + 0.6}]

# NMOS CASCODE SEGMENTS
# The L=1 drain segments of the mirror load: four groups of eight fingers, A B B A, each
# group a diffusion of its own, N2 on the outer columns and the drain columns shared.
# They are contacted over 60% of the finger, for the same reason as in the pair.
set y_ptap1 [expr {$y_pair_well_bottom - 1.0}]
set casc_top [expr {$y_ptap1 - 1.3}]
set y_casc [expr {$casc_top - $cascode_w / 2.0}]
set casc_bottom [expr {$y_casc - $cascode_w / 2.0}]
set group_gap 1.0
set group_span [expr {8 * 1.29}]
set casc_columns {}
set casc_left [expr {-(4 * $group_span + 3 * $group_gap) / 2.0}]
foreach side {A B B A} g {0 1 2 3} {
    set x0 [expr {$casc_left + $g * ($group_span + $group_gap)}]
    set casc_strip [place nfet $cascode_w 1 8 top [expr {$x0 + $group_span / 2.0}] $y_casc 60]
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {$x0 + $k * 1.29}]
        lappend casc_columns [list $x [expr {$k % 2 ? "D$side" : "N2$side"}]]
    }
}
set casc_right [expr {$casc_left + 4 * $group_span + 3 * $group_gap}]
lassign $casc_strip y1 y2
rect metal1 [expr {$casc_left + 0.165}] $y1 [expr {$casc_right - 0.165}] $y2        ;# DIODE

set y_casc_bus(DB) [expr {$y_casc + 2.7}]
set y_casc_bus(DA) [expr {$y_casc + 0.9}]
set y_casc_bus(N2A) [expr {$y_casc - 0.9}]
set y_casc_bus(N2B) [expr {$y_casc - 2.7}]
foreach net {DA DB N2A N2B} {set span($net) {}}
foreach column $casc_columns {
    lassign $column x net
    via1 $x $y_casc_bus($net)
    lappend span($net) $x
}
foreach net {DA DB N2A N2B} {
    set xs [lsort -real $span($net)]
    hbus metal2 [lindex $xs 0] [lindex $xs end] $y_casc_bus($net)
}

set y_ptap2 [expr {$casc_bottom - 0.8}]

# dummies on VSSA: gate up to the upper tap, both columns down to the lower one
foreach side {-1 1} {
    set near [expr {$side > 0 ? $casc_right + $group_gap : $casc_left - $group_gap}]
    set far [expr {$near + $side * 1.29}]
    lassign [place nfet $cascode_w 1 1 top [expr {($near + $far) / 2.0}] $y_casc 60] y1 y2
    set gx [expr {($near + $far) / 2.0}]
    rect metal1 [expr {$gx - 0.48}] $y1 [expr {$gx + 0.48}] $y_ptap1
    foreach c [list $near $far] {
        rect metal1 [expr {$c - 0.115}] $y_ptap2 [expr {$c + 0.115}] $y_casc
    }
}

# NMOS MIRROR LOAD
# Two units of four L=20 gates, N2A N1A VSSA N1B N2B and its mirror image, each on a
# diffusion of its own so that every stack sees the same diffusion ends. Each unit is
# drawn twice, in half-rows above and below a substrate tap, with its columns running
# through both.
set load_top_strip_y [expr {$y_ptap2 - 0.8}]
set probe [device nfet $load_w 20 4 top]
set load_top [expr {$load_top_strip_y - ([dict get $probe strip_low] + [dict get $probe strip_high]) / 2.0 + $load_w / 2.0}]
set y_load_high [expr {$load_top - $load_w / 2.0}]
set y_ptap3 [expr {$y_load_high - $load_w / 2.0 - 0.72}]
set y_load_low [expr {$y_ptap3 - 0.72 - $load_w / 2.0}]
set load_bottom [expr {$y_load_low - $load_w / 2.0}]

set load_columns {}
set unit_span [expr {4 * $load_pitch}]
foreach unit {{N2A N1A S N1B N2B} {N2B N1B S N1A N2A}} u {0 1} {
    set x0 [expr {$u == 0 ? -0.5 - $unit_span : 0.5}]
    set high_strip [place nfet $load_w 20 4 top [expr {$x0 + $unit_span / 2.0}] $y_load_high]
    set low_strip [place nfet $load_w 20 4 bottom [expr {$x0 + $unit_span / 2.0}] $y_load_low]
    for {set k 0} {$k <= 4} {incr k} {
        lappend load_columns [list [expr {$x0 + $k * $load_pitch}] [lindex $unit $k]]
    }
}
set load_left [expr {-0.5 - $unit_span}]
set load_right [expr {0.5 + $unit_span}]
foreach s [list $high_strip $low_strip] {
    lassign $s y1 y2
    rect metal1 [expr {$load_left + 0.165}] $y1 [expr {$load_right - 0.165}] $y2     ;# DIODE
}

set load_dummy_columns {}
set x_rail [expr {$load_right + 1.0 + $load_pitch + 1.5}]
foreach side {-1 1} {
    set near [expr {$side > 0 ? $load_right + 1.0 : $load_left - 1.0}]
    set far [expr {$near + $side * $load_pitch}]
    set gx [expr {($near + $far) / 2.0}]
    lassign [place nfet $load_w 20 1 top $gx $y_load_high] y1 y2
    rect metal1 [expr {$near + $side * 0.165}] $y1 [expr {$side * ($x_rail + 0.3)}] $y2
    lassign [place nfet $load_w 20 1 bottom $gx $y_load_low] y1 y2
    rect metal1 [expr {$near + $side * 0.165}] $y1 [expr {$side * ($x_rail + 0.3)}] $y2
    lappend load_dummy_columns $near $far
}

set y_load_bus(N2B) [expr {$load_top - 1.7}]
set y_load_bus(N2A) [expr {$load_top - 4.7}]
set y_load_bus(N1A) [expr {$load_top - 8.7}]
set y_load_bus(N1B) [expr {$load_top - 11.7}]
set y_load_bus(S) [expr {$y_load_low + 2.5}]
foreach net {N2A N2B N1A N1B S} {set span($net) {}}
foreach column $load_columns {
    lassign $column x net
    rect metal1 [expr {$x - 0.115}] [expr {$y_load_low + 7.0}] [expr {$x + 0.115}] [expr {$y_load_high - 7.0}]
    via1 $x $y_load_bus($net)
    lappend span($net) $x
    if {$net eq "S"} {mcon $x $y_ptap3}
}
foreach x $load_dummy_columns {
    rect metal1 [expr {$x - 0.115}] [expr {$y_load_low + 7.0}] [expr {$x + 0.115}] [expr {$y_load_high - 7.0}]
    via1 $x $y_load_bus(S)
    mcon $x $y_ptap3
}
lappend span(S) [expr {-$x_rail}] $x_rail
foreach net {N2A N2B N1A N1B S} {
    set xs [lsort -real $span($net)]
    hbus metal2 [lindex $xs 0] [lindex $xs end] $y_load_bus($net)
}

set y_ptap4 [expr {$load_bottom - 0.8 - 0.435 - 0.2}]

# VSSA TAPS AND RAILS
# The tap between the half-rows is local interconnect only, so that the columns can
# cross it; the source columns and the side rails reach it through contacts.
foreach y [list $y_ptap1 $y_ptap2 $y_ptap4] {
    metal_ptap [expr {-$x_rail}] $x_rail $y
}
rect metal1 [expr {-$x_rail - 0.3}] [expr {$y_ptap1 - 0.3}] [expr {$x_rail + 0.3}] [expr {$y_ptap1 + 0.3}]
rect metal1 [expr {-$x_rail - 0.3}] [expr {$y_ptap2 - 0.3}] [expr {$x_rail + 0.3}] [expr {$y_ptap2 + 0.3}]
rect metal1 [expr {-$x_rail - 0.3}] [expr {$y_ptap4 - 0.8}] [expr {$x_rail + 0.3}] [expr {$y_ptap4 + 0.3}]
ptap [expr {-$x_rail}] $x_rail $y_ptap3
foreach side {-1 1} {
    set x [expr {$side * $x_rail}]
    rect metal1 [expr {$x - 0.3}] [expr {$y_ptap4 - 0.8}] [expr {$x + 0.3}] [expr {$y_ptap1 + 0.3}]
    mcon $x $y_ptap3
    via1 $x $y_load_bus(S)
}

# RISERS
# OUT drops once from the pair to the cascode groups. DIODE runs from the pair through
# every NMOS gate strip; N2A and N2B join the cascodes to the L=20 units.
set x_out 0.0
set x_diode 3.0
set x_n2a -3.0
set x_n2b 0.0
via2 $x_out $y_bus(DB)
via2 $x_out $y_casc_bus(DB)
riser $x_out $y_bus(DB) $y_casc_bus(DB)

set casc_strip_y [expr {([lindex $casc_strip 0] + [lindex $casc_strip 1]) / 2.0}]
set high_strip_y [expr {([lindex $high_strip 0] + [lindex $high_strip 1]) / 2.0}]
set low_strip_y [expr {([lindex $low_strip 0] + [lindex $low_strip 1]) / 2.0}]
via2 $x_diode $y_bus(DA)
via2 $x_diode $y_casc_bus(DA)
foreach y [list $casc_strip_y $high_strip_y $low_strip_y] {
    stack $x_diode $y
}
riser $x_diode $y_bus(DA) $low_strip_y

via2 $x_n2a $y_casc_bus(N2A)
via2 $x_n2a $y_load_bus(N2A)
riser $x_n2a $y_casc_bus(N2A) $y_load_bus(N2A)
via2 $x_n2b $y_casc_bus(N2B)
via2 $x_n2b $y_load_bus(N2B)
riser $x_n2b $y_casc_bus(N2B) $y_load_bus(N2B)

# PORTS
# The block is flattened so that no generated subcell lies beside it in build/layout.
set x_left [expr {-$x_rail - 0.3}]
hbus metal2 $x_left 1.145 $y_vbp
hbus metal2 $x_left $pair_left $y_gate_bus(A)
hbus metal2 $x_left $pair_left $y_gate_bus(B)
rect metal1 $x_left [expr {$y_vdda_tap - 0.2}] [expr {$x_vdda_drop + 0.18}] [expr {$y_vdda_tap + 0.8}]

flatten ws_ota
load ws_ota
box values 0 0 0 0
set index 1
foreach {name layer x1 y1 x2 y2} [list \
    VDDA metal1 $x_left [expr {$y_vdda_tap - 0.2}] [expr {$x_left + 1.0}] [expr {$y_vdda_tap + 0.8}] \
    VSSA metal1 $x_left [expr {$y_ptap4 - 0.8}] [expr {$x_left + 1.0}] [expr {$y_ptap4 + 0.3}] \
    VBP  metal2 $x_left [expr {$y_vbp - 0.18}] [expr {$x_left + 0.5}] [expr {$y_vbp + 0.18}] \
    INP  metal2 $x_left [expr {$y_gate_bus(A) - 0.18}] [expr {$x_left + 0.5}] [expr {$y_gate_bus(A) + 0.18}] \
    INN  metal2 $x_left [expr {$y_gate_bus(B) - 0.18}] [expr {$x_left + 0.5}] [expr {$y_gate_bus(B) + 0.18}] \
    OUT  metal3 [expr {$x_out - 0.2}] [expr {$y_bus(DB) - 0.19}] [expr {$x_out + 0.2}] [expr {$y_bus(DB) + 0.19}]] {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    incr index
}

select top cell
drc style drc(full)
drc check
drc catchup
puts "ws_ota: [drc list count total] Magic DRC errors"
save ws_ota
gds write ws_ota
quit -noprompt
