source [file join [file dirname [info script]] primitives.tcl]

# SIZES
set unit_pitch 3.2          ;# W=2 and W=1 L=2 units, each on a diffusion of its own
set replica_w 11.0          ;# MN2 as six fingers, taps above and below reach the middle (LU.2)
set resistor_l 25.0         ;# RBN as two bars in series

# Slot order of the PMOS row: MP1 on the centroid of the four VBC units.
set pmos_slots {dummy MP2 MP2B MP1 MP2C MP2D dummy}
set nmos_slots {dummy MN0 MN1 dummy}

# DEVICES
# Each device is the kit's generator, placed by the centre of its diffusion. Its gate
# contact strip is measured once from the generated cell.
proc device {kind w l nf contact} {
    set key $kind,$w,$l,$nf,$contact
    if {![info exists ::devices($key)]} {
        lassign [generated $kind $w $l $nf $contact \
            [expr {[string match pfet* $kind] ? "pdiff" : "ndiff"}] bias_draft] \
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

proc column {layer x y1 y2} {
    rect $layer [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

load bias_draft -silent

# PMOS ROW
# Every unit has its source on the left, so all seven see the same current direction.
# The gates are contacted on top and the sources drop to the VDDA tap below the row.
set y_pmos 0.0
set y_vdda [expr {$y_pmos - 1.8}]
set y_vbc [expr {$y_pmos - 0.3}]
set vbc_drains {}
set pmos_gates {}
set pmos_count [llength $pmos_slots]
for {set k 0} {$k < $pmos_count} {incr k} {
    set role [lindex $pmos_slots $k]
    set x [expr {($k - ($pmos_count - 1) / 2.0) * $unit_pitch}]
    lassign [place pfet_01v8 2 2 1 top $x $y_pmos] y1 y2
    set source [expr {$x - 1.145}]
    set drain [expr {$x + 1.145}]
    column metal1 $source $y_vdda $y_pmos
    switch $role {
        dummy {
            set outer [expr {$k == 0 ? $source : $drain}]
            column metal1 $drain $y_vdda $y_pmos
            column metal1 $outer $y_pmos $y2
            rect metal1 [expr {min($outer, $x)}] $y1 [expr {max($outer, $x)}] $y2
            continue
        }
        MP1 {
            column metal1 $drain $y_pmos $y2
        }
        default {
            via1 $drain $y_vbc
            lappend vbc_drains $drain
        }
    }
    lappend pmos_gates $x
}
set y_gate_pmos [expr {($y1 + $y2) / 2.0}]
set x_pmos_right [expr {($pmos_count - 1) / 2.0 * $unit_pitch + 1.29}]
set x_pmos_left [expr {-$x_pmos_right}]
rect metal1 [expr {[lindex $pmos_gates 0] - 0.98}] $y1 [expr {[lindex $pmos_gates end] + 0.98}] $y2    ;# VBP
bus metal2 [lindex $vbc_drains 0] [lindex $vbc_drains end] $y_vbc

ntap [expr {$x_pmos_left + 0.2}] [expr {$x_pmos_right - 0.2}] $y_vdda
rect nwell [expr {$x_pmos_left - 0.6}] [expr {$y_vdda - 0.6}] [expr {$x_pmos_right + 0.6}] [expr {$y2 + 0.4}]

# NMOS MIRROR ROW
# MN0 and MN1 between shorted dummies, sources on the left and up to the tap above the
# row, gates contacted below. MN1's drain lies under MP2B's, where the VBP riser drops.
set y_tap_top [expr {$y_vdda - 1.7}]
set y_nmos [expr {$y_tap_top - 1.3}]
foreach role $nmos_slots k {0 1 2 3} {
    set x [expr {($k - 3) * $unit_pitch}]
    lassign [place nfet_01v8 1 2 1 bottom $x $y_nmos] y1 y2
    set source [expr {$x - 1.145}]
    set drain [expr {$x + 1.145}]
    column metal1 $source $y_nmos $y_tap_top
    switch $role {
        dummy {
            set outer [expr {$k == 0 ? $source : $drain}]
            column metal1 $drain $y_nmos $y_tap_top
            column metal1 $outer $y1 $y_nmos
            rect metal1 [expr {min($outer, $x)}] $y1 [expr {max($outer, $x)}] $y2
        }
        MN0 {
            column metal1 $drain $y1 $y_nmos
            rect metal1 $x $y1 $drain $y2
            set x_ibias $drain
        }
        MN1 {
            set x_vbn_gate $x
            set x_vbp_drain $drain
        }
    }
}
set y_gate_nmos [expr {($y1 + $y2) / 2.0}]

# MN4, the lower device of the VBC replica, to the right of the mirror row
set x_mn4 9.0
set y_mn4 [expr {$y_nmos + 0.5 - 1.5}]
lassign [place nfet_01v8 3 9 1 bottom $x_mn4 $y_mn4] y1 y2
set y_gate_mn4 [expr {($y1 + $y2) / 2.0}]
set x_mn4_drain [expr {$x_mn4 + 4.645}]
column metal1 [expr {$x_mn4 - 4.645}] $y_mn4 $y_tap_top

# MN2 REPLICA CASCODE
# Drains on the odd columns, tied up to the gate strip; sources (YBC) on the outer and
# even columns.
set y_tap_middle [expr {$y_gate_mn4 - 1.0}]
set y_mn2 [expr {$y_tap_middle - 1.2 - $replica_w / 2.0}]
lassign [place nfet_01v8 $replica_w 6 6 top 0.0 $y_mn2] y1 y2
set y_gate_mn2 [expr {($y1 + $y2) / 2.0}]
rect metal1 -18.705 $y1 18.705 $y2                                                 ;# VBC
set y_mn2_vbc [expr {$y_mn2 + 2.5}]
set y_mn2_ybc [expr {$y_mn2 - 2.5}]
for {set k 0} {$k <= 6} {incr k} {
    set x [expr {($k - 3) * 6.29}]
    if {$k % 2} {
        column metal1 $x $y_mn2 $y2
        via1 $x $y_mn2_vbc
    } else {
        via1 $x $y_mn2_ybc
    }
}
bus metal2 -6.29 6.29 $y_mn2_vbc
bus metal2 -18.87 18.87 $y_mn2_ybc
set y_tap_bottom [expr {$y_mn2 - $replica_w / 2.0 - 0.8}]

# RBN
# Two bars of L=25 in the kit's guard ring, laid along x. The left ends take IBIAS and
# VBN and the right ends are joined.
set y_res [expr {$y_tap_bottom - 2.2}]
set x_res -3.0
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    l $resistor_l nx 2 guard 1 viagl 90 viagr 90 viagt 90 viagb 90]
load bias_draft -silent
box values 0 0 0 0
getcell $resistor 90 child 0 0 parent [expr {round($x_res / 0.005)}] [expr {round($y_res / 0.005)}]
set x_res_left [expr {$x_res - 13.5}]
set x_res_right [expr {$x_res + 13.5}]
rect metal1 [expr {$x_res_right - 0.5}] [expr {$y_res - 0.54}] [expr {$x_res_right + 0.5}] [expr {$y_res + 0.54}]
set y_res_ring_top [expr {$y_res + 1.155}]
set y_res_ring_bottom [expr {$y_res - 1.155}]
set x_ibias_riser [expr {$x_res_left - 0.4}]
set x_vbn_riser [expr {$x_res_left + 0.4}]
stack $x_ibias_riser [expr {$y_res + 0.415}]
stack $x_vbn_riser [expr {$y_res - 0.415}]

# VSSA TAPS AND RAILS
set x_left -21.0
set x_right 21.0
foreach y [list $y_tap_top $y_tap_middle $y_tap_bottom] {
    metal_ptap [expr {$x_left + 0.5}] [expr {$x_right - 0.5}] $y
    rect metal1 $x_left [expr {$y - 0.25}] $x_right [expr {$y + 0.25}]
}
rect metal1 $x_left [expr {$y_res_ring_top - 0.255}] $x_right [expr {$y_res_ring_top + 0.115}]
foreach x [list $x_left [expr {$x_right - 0.5}]] {
    rect metal1 $x [expr {$y_res_ring_top - 0.12}] [expr {$x + 0.5}] [expr {$y_tap_top + 0.25}]
}

# ROUTING
# VBP: the gate bar of the PMOS row, down between the columns to MN1's drain and out
# on the left
set x_vbp_riser [expr {$x_vbp_drain + 0.455}]
stack $x_vbp_riser $y_gate_pmos
via2 $x_vbp_riser $y_nmos
via1 $x_vbp_drain $y_nmos
bus metal2 $x_vbp_drain $x_vbp_riser $y_nmos
riser $x_vbp_riser $y_gate_pmos $y_nmos
bus metal2 $x_left $x_vbp_riser $y_gate_pmos

# VBC: the PMOS drains, the MN2 gate strip and the MN4 gate
set x_vbc_riser [lindex $vbc_drains end]
via2 $x_vbc_riser $y_vbc
stack $x_vbc_riser $y_gate_mn4
stack $x_vbc_riser $y_gate_mn2
riser $x_vbc_riser $y_vbc $y_gate_mn2
bus metal2 $x_left [lindex $vbc_drains 0] $y_vbc

# YBC: MN2 sources to MN4 drain
stack $x_mn4_drain $y_mn4
via2 $x_mn4_drain $y_mn2_ybc
riser $x_mn4_drain $y_mn4 $y_mn2_ybc

# IBIAS and VBN: the mirror row to the resistor ends
via1 $x_ibias $y_nmos
bus metal2 $x_left $x_ibias $y_nmos
via2 $x_ibias_riser $y_nmos
riser $x_ibias_riser $y_nmos [expr {$y_res + 0.415}]
via1 $x_vbn_gate $y_gate_nmos
bus metal2 $x_left $x_vbn_gate $y_gate_nmos
via2 $x_vbn_riser $y_gate_nmos
riser $x_vbn_riser $y_gate_nmos [expr {$y_res - 0.415}]

rect metal1 $x_left [expr {$y_vdda - 0.3}] $x_pmos_right [expr {$y_vdda + 0.3}]

# FLAT CELL AND PORTS
flatten ws_bias
load ws_bias
box values 0 0 0 0
set index 1
foreach {name layer x y} [list \
    VDDA  metal1 $x_left $y_vdda \
    VSSA  metal1 $x_left $y_tap_top \
    IBIAS metal2 $x_left $y_nmos \
    VBN   metal2 $x_left $y_gate_nmos \
    VBP   metal2 $x_left $y_gate_pmos \
    VBC   metal2 $x_left $y_vbc] {
    area $x [expr {$y - 0.15}] [expr {$x + 0.5}] [expr {$y + 0.15}]
    label $name c $layer
    port make $index
    incr index
}

select top cell
drc style drc(full)
drc check
drc catchup
puts "ws_bias: [drc list count total] Magic DRC errors"
save ws_bias
gds write ws_bias
quit -noprompt
