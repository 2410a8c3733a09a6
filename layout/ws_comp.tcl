source [file join [file dirname [info script]] primitives.tcl]

# SIZES
set track 0.42              ;# metal2 track pitch, um
set margin 0.45             ;# diffusion edge to the nearest track
set gate_margin 0.35        ;# gate contact strip to the nearest track
set x_left -1.6
set x_right 42.0

# DEVICES
# Every device comes from the kit's generator as a single-finger cell. Cells of one
# segment sit at a pitch of L + 0.29 um, so that neighbours share a diffusion column.
# The diffusion and gate contact of each kind are measured once, and a cell is placed
# by its diffusion centre.
proc device {kind w l contact} {
    set key $kind,$w,$l,$contact
    if {[info exists ::devices($key)]} {return $::devices($key)}
    set topc [expr {$contact eq "top"}]
    lassign [generated $kind $w $l 1 $contact \
        [dict get {pfet_01v8 pdiff pfet_01v8_lvt pdiff nfet_01v8 ndiff nfet_03v3_nvt mvndiff} $kind] \
        comp_draft] cell dx1 dy1 dx2 dy2 px1 py1 px2 py2
    set ::devices($key) [dict create cell $cell \
        x [expr {($dx1 + $dx2) * 0.0025}] y [expr {($dy1 + $dy2) * 0.0025}] \
        strip [expr {($py1 + $py2) * 0.0025 - ($dy1 + $dy2) * 0.0025}] \
        reach [expr {$topc ? $py2 * 0.005 + 0.03 - $dy2 * 0.005 : $dy1 * 0.005 - $py1 * 0.005 + 0.03}]]
    return $::devices($key)
}

proc place {kind w l contact x y} {
    set d [device $kind $w $l $contact]
    box values 0 0 0 0
    getcell [dict get $d cell] child 0 0 parent \
        [expr {round(($x - [dict get $d x]) / 0.005)}] [expr {round(($y - [dict get $d y]) / 0.005)}]
    return [expr {$y + [dict get $d strip]}]
}

# ROWS
# name kind source-drain-side, then segments: W L first-column-x columns gates dummy.
# A dummy segment has every terminal on one net and its gate tied over the device on
# metal1. The input pairs are A B B A on one diffusion each, MP1/MP2 straight above
# MN1/MN2, so that their gate stubs meet in channel d. The followers MF1/MF2 and their
# current sources MN13/MN14 sit side by side in one orientation, between dummies at equal
# spacing. The fold sources MP4 and MP5 interleave as A B B A A B B A A B.
set rows {
    p1 pfet_01v8 up {
        {2 2 0.0 {T1 VDDA T2 VDDA T1 VDDA T2 VDDA T1 VDDA T2}
                 {VBP VBP VBP VBP VBP VBP VBP VBP VBP VBP} 0}
        {2 2 24.2 {VDDA TP VDDA X VDDA VCN} {VBP VBP VBP VBP VBP} 0}
    }
    p2 pfet_01v8 down {
        {2 0.5 23.0 {T1 O1 T1} {VCP VCP} 0}
        {2 0.5 25.76 {T2 O2 T2} {VCP VCP} 0}
        {0.5 4 9.0 {VCP VDDA} {VCP} 0}
        {1 0.15 30.7 {Y VDDA} {X} 0}
        {1 0.15 33.1 {VDDA OUT} {Y} 0}
    }
    p3 pfet_01v8_lvt up {
        {4 1 2.0 {TP TP} {TP} 1}
        {4 1 4.2 {B1 TP B2 TP B1} {GN GP GP GN} 0}
        {4 1 10.27 {TP TP} {TP} 1}
    }
    n1 nfet_01v8 down {
        {2 1 2.0 {VSSA VSSA} {VSSA} 1}
        {2 1 4.2 {T1 TN T2 TN T1} {GN GP GP GN} 0}
        {2 1 10.27 {VSSA VSSA} {VSSA} 1}
        {2 2 13.0 {B1 VSSA B2 VSSA B1} {O1 O1 O1 O1} 0}
        {2 0.5 23.5 {O1 B1} {VCN} 0}
        {2 0.5 25.2 {B2 O2} {VCN} 0}
        {2 0.5 27.0 {VSSA X} {O2} 0}
        {0.42 0.15 29.0 {Y VSSA} {X} 0}
        {0.5 0.15 30.3 {VSSA OUT} {Y} 0}
        {0.42 8 31.8 {VCN VSSA} {VCN} 0}
    }
    n2 nfet_01v8 up {
        {1 2 2.6 {VSSA VSSA} {VSSA} 1}
        {1 2 5.9 {VSSA GN} {VBN} 0}
        {1 2 9.2 {VSSA GP} {VBN} 0}
        {1 2 12.5 {VSSA VSSA} {VSSA} 1}
        {1 2 16.0 {VSSA TN VSSA} {VBN VBN} 0}
        {1 2 22.0 {VCP VSSA} {VBN} 0}
    }
    n3 nfet_03v3_nvt up {
        {2 0.9 2.5 {- -} {-} 1}
        {2 0.9 4.7 {VDDA GN} {INN} 0}
        {2 0.9 6.9 {VDDA GP} {INP} 0}
        {2 0.9 9.1 {- -} {-} 1}
    }
}

# CHANNELS
# Metal2 tracks between rows, top to bottom. Each row reaches the channel on either side:
# its drains and sources on one side, its gates on the other.
# An empty slot (|) keeps the stubs of the row above clear of those of the row below, and
# the substrate tap strip of channel e takes the slot marked -.
set channels {
    a {T1 T2 TP X VCN}
    b {VBP | X Y VCP}
    c {VDDA Y OUT O1 O2 VCP T1 T2 | B1 B2 TP}
    d {GN GP | O1 VCN O2 X Y}
    e {T1 T2 TN B1 B2 O1 O2 X Y OUT VCN - GN GP VCP}
    f {VBN | VDDA GN GP}
}

# RISERS
# Metal3 at x, joining a net's tracks in several channels (and the top rail for VDDA).
# O2 is the comparator's slowest node, and every femtofarad on it adds several nanoseconds
# to the delay at a 0.50 V input. Its riser is metal1, in a lane that no stub crosses,
# because a metal3 riser couples to risers several microns away, and to X through the gain
# of MN10.
set metal1_risers {O2}
array set riser {
    VDDA 1.4  T1 3.2  GN 4.6  T2 6.3  GP 8.0  VCP 9.8  B1 11.2  TP 12.6  B2 14.9
    O1 23.79  O2 26.55  Y 29.6  OUT 31.2  X 31.9  VCN 33.0
}

load comp_draft -silent

# VERTICAL PLACEMENT
# Rows and channels alternate from the VDDA rail down. A row's source-drain edge faces
# one channel and its gate strips the other, and rows of mixed widths line up on their
# source-drain edge.
proc row_reach {segments kind contact} {
    set reach 0.0
    foreach segment $segments {
        lassign $segment w l
        set reach [expr {max($reach, $w + [dict get [device $kind $w $l $contact] reach])}]
    }
    return $reach
}

set y_rail_bottom -1.0
set y_limit $y_rail_bottom
set y_limit_margin $margin
set channel_names {a b c d e f}
set k 0
foreach {name kind side segments} $rows {
    set channel [lindex $channel_names $k]
    set first [expr {$y_limit - $y_limit_margin}]
    set i 0
    foreach net [dict get $channels $channel] {
        set y_track($channel,$net) [expr {$first - $i * $track}]
        incr i
    }
    set last [expr {$first - ($i - 1) * $track}]
    set contact [expr {$side eq "up" ? "bottom" : "top"}]
    set reach [row_reach $segments $kind $contact]
    if {$side eq "up"} {
        set edge [expr {$last - $margin}]
        set y_limit [expr {$edge - $reach}]
        set row_channel($name,sd) $channel
        set row_channel($name,gate) [lindex $channel_names [expr {$k + 1}]]
    } else {
        set edge [expr {$last - $gate_margin - $reach}]
        set y_limit $edge
        set row_channel($name,gate) $channel
        set row_channel($name,sd) [lindex $channel_names [expr {$k + 1}]]
    }
    set row_edge($name) $edge
    set row_segments($name) $segments
    set y_limit_margin [expr {$side eq "up" ? $gate_margin : $margin}]
    incr k
}
set y_bottom [expr {$y_limit - 1.2}]

# PLACEMENT AND STUBS
# Each terminal gets a metal1 stub from its device into its channel, ending on a via1
# to the net's track, on the VDDA rail or on the substrate tap strip of channel e.
proc stub {net channel x y_from} {
    if {$net eq "-"} return
    if {$net eq "VDDA" && $channel eq "a"} {
        rect metal1 [expr {$x - 0.13}] $y_from [expr {$x + 0.13}] [expr {$::y_rail_bottom + 0.5}]
        return
    }
    if {$net eq "VSSA" && $channel eq "e"} {
        set y $::y_track(e,-)
        rect metal1 [expr {$x - 0.13}] [expr {min($y_from, $y - 0.2)}] [expr {$x + 0.13}] [expr {max($y_from, $y + 0.2)}]
        mcon $x $y
        return
    }
    if {$channel eq "bottom"} {
        rect metal1 [expr {$x - 0.13}] $::y_bottom [expr {$x + 0.13}] $y_from
        set ::pin($net) $x
        return
    }
    if {![info exists ::y_track($channel,$net)]} {error "$net has no track in channel $channel"}
    set y $::y_track($channel,$net)
    rect metal1 [expr {$x - 0.13}] [expr {min($y_from, $y - 0.16)}] [expr {$x + 0.13}] [expr {max($y_from, $y + 0.16)}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    lappend ::ends($channel,$net) $x
}

foreach {name kind side segments} $rows {
    set contact [expr {$side eq "up" ? "bottom" : "top"}]
    set sign [expr {$side eq "up" ? 1 : -1}]
    set edge $row_edge($name)
    set gate_channel $row_channel($name,gate)
    if {$name eq "n3"} {set gate_channel bottom}
    foreach segment $segments {
        lassign $segment w l x0 columns gates dummy
        set pitch [expr {$l + 0.29}]
        set y [expr {$edge - $sign * $w / 2.0}]
        set strips {}
        for {set g 0} {$g < [llength $gates]} {incr g} {
            set x [expr {$x0 + ($g + 0.5) * $pitch}]
            set strip [place $kind $w $l $contact $x $y]
            lappend strips $strip
            if {!$dummy} {stub [lindex $gates $g] $gate_channel $x $strip}
        }
        for {set c 0} {$c < [llength $columns]} {incr c} {
            stub [lindex $columns $c] $row_channel($name,sd) [expr {$x0 + $c * $pitch}] [expr {$edge - $sign * 0.1}]
        }
        set x_last [expr {$x0 + ([llength $columns] - 1) * $pitch}]
        if {$dummy} {
            rect metal1 [expr {$x0 - 0.115}] $edge [expr {$x_last + 0.115}] [expr {[lindex $strips 0] - $sign * 0.13}]
        }
    }
}

# TRACKS AND RISERS
foreach net [array names riser] {
    set levels {}
    foreach channel $channel_names {
        if {[info exists ends($channel,$net)]} {
            lappend ends($channel,$net) $riser($net)
            lappend levels $y_track($channel,$net)
        }
    }
    if {$net eq "VDDA"} {
        stack $riser($net) [expr {$y_rail_bottom + 0.5}]
        lappend levels [expr {$y_rail_bottom + 0.5}]
    }
    set levels [lsort -real $levels]
    set x $riser($net)
    if {$net in $metal1_risers} {
        foreach y $levels {
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        rect metal1 [expr {$x - 0.13}] [expr {[lindex $levels 0] - 0.16}] \
            [expr {$x + 0.13}] [expr {[lindex $levels end] + 0.16}]
        continue
    }
    foreach y $levels {
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
    rect metal3 [expr {$x - 0.17}] [expr {[lindex $levels 0] - 0.17}] \
        [expr {$x + 0.17}] [expr {[lindex $levels end] + 0.17}]
}
foreach {net channel x} [list VBP b $x_left VBN f $x_left OUT c $x_right] {
    lappend ends($channel,$net) $x
}
foreach key [lsort [array names ends]] {
    lassign [split $key ,] channel net
    set xs [lsort -real $ends($key)]
    set y $y_track($key)
    rect metal2 [expr {[lindex $xs 0] - 0.19}] [expr {$y - 0.14}] [expr {[lindex $xs end] + 0.19}] [expr {$y + 0.14}]
}

# VDDA RAIL, WELL AND TAP
set y_rail [expr {$y_rail_bottom + 0.5}]
rect metal1 $x_left $y_rail_bottom $x_right 0.0
ntap [expr {$x_left + 0.5}] [expr {$x_right - 0.5}] $y_rail
set y_p2_bottom $row_edge(p2)
rect nwell $x_left 0.6 $x_right [expr {$y_p2_bottom - 0.4}]

# TAIL WELL AND TAPS
# The lvt pair sits in a well of its own on TP, tapped at both ends of its row.
set y_p3_top $row_edge(p3)
set y_p3_middle [expr {$y_p3_top - 2.0}]
set p3_reach [row_reach $row_segments(p3) pfet_01v8_lvt bottom]
set x_tail_taps {0.8 12.9}
foreach x $x_tail_taps {
    ntap [expr {$x - 0.2}] [expr {$x + 0.2}] $y_p3_middle
    rect metal1 [expr {$x - 0.13}] $y_p3_middle [expr {$x + 0.13}] [expr {$y_track(c,TP) + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y_track(c,TP) - 0.13}] [expr {$x + 0.13}] [expr {$y_track(c,TP) + 0.13}]
}
rect metal2 [expr {[lindex $x_tail_taps 0] - 0.19}] [expr {$y_track(c,TP) - 0.14}] \
    [expr {[lindex $x_tail_taps 1] + 0.19}] [expr {$y_track(c,TP) + 0.14}]
rect nwell 0.2 [expr {$y_p3_top + 0.4}] 13.5 [expr {$y_p3_top - $p3_reach - 0.3}]

# SUBSTRATE TAPS
# The strip in channel e is local interconnect only, so that stubs can cross it. The
# side rails join it to the taps of the followers' row.
set y_strip $y_track(e,-)
set x_rail_left [expr {$x_left + 0.3}]
set x_rail_right [expr {$x_right - 0.3}]
ptap $x_rail_left $x_rail_right $y_strip
foreach x [list $x_rail_left $x_rail_right] {
    rect metal1 [expr {$x - 0.3}] $y_bottom [expr {$x + 0.3}] [expr {$y_strip + 0.3}]
    mcon $x $y_strip
}

# FOLLOWERS' TAPS
# Thick-oxide taps beside the native row, inside the same thick-oxide area. The dummies
# at the row ends are tied to them.
set y_n3_top $row_edge(n3)
set y_n3_bottom [expr {$y_n3_top - 2.0}]
foreach x {1.3 11.3} dummy {2.5 9.1} {
    rect mvpsubdiff [expr {$x - 0.25}] [expr {$y_n3_bottom - 0.12}] [expr {$x + 0.25}] [expr {$y_n3_top + 0.12}]
    rect mvpsubdiffcont [expr {$x - 0.085}] $y_n3_bottom [expr {$x + 0.085}] $y_n3_top
    rect locali [expr {$x - 0.085}] [expr {$y_n3_bottom - 0.08}] [expr {$x + 0.085}] [expr {$y_n3_top + 0.08}]
    area [expr {$x - 0.085}] $y_n3_bottom [expr {$x + 0.085}] $y_n3_top
    sky130::mcon_draw vert
    set x_far [expr {$dummy < $x ? $dummy + 1.19 + 0.115 : $dummy - 0.115}]
    set x_rail [expr {$dummy < $x ? $x_rail_right : $x_rail_left}]
    rect metal1 $x_rail [expr {$y_n3_top - 1.3}] $x_far [expr {$y_n3_top - 0.7}]
}

# PORTS
# The block is flattened so that no generated subcell lies beside it in build/layout.
flatten ws_comp
load ws_comp
box values 0 0 0 0
set index 1
foreach {name layer x1 y1 x2 y2} [list \
    VDDA metal1 $x_left $y_rail_bottom [expr {$x_left + 1.0}] 0.0 \
    VSSA metal1 [expr {$x_rail_left - 0.3}] $y_bottom [expr {$x_rail_left + 0.3}] [expr {$y_bottom + 1.0}] \
    INP  metal1 [expr {$pin(INP) - 0.13}] $y_bottom [expr {$pin(INP) + 0.13}] [expr {$y_bottom + 0.5}] \
    INN  metal1 [expr {$pin(INN) - 0.13}] $y_bottom [expr {$pin(INN) + 0.13}] [expr {$y_bottom + 0.5}] \
    VBN  metal2 $x_left [expr {$y_track(f,VBN) - 0.14}] [expr {$x_left + 0.5}] [expr {$y_track(f,VBN) + 0.14}] \
    VBP  metal2 $x_left [expr {$y_track(b,VBP) - 0.14}] [expr {$x_left + 0.5}] [expr {$y_track(b,VBP) + 0.14}] \
    OUT  metal2 [expr {$x_right - 0.5}] [expr {$y_track(c,OUT) - 0.14}] $x_right [expr {$y_track(c,OUT) + 0.14}]] {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    incr index
}

select top cell
drc style drc(full)
drc check
drc catchup
puts "ws_comp: [drc list count total] Magic DRC errors"
save ws_comp
gds write ws_comp
quit -noprompt
