source [file join [file dirname [info script]] primitives.tcl]

# HEIGHTS
# PMOS drains end at 0 and NMOS drains start at y_nmos. The gate contact of a W=2 NMOS
# reaches 2.39 um above its drain and stays 0.3 um clear of the last gate track.
set track 0.42           ;# metal2 track pitch, um
set y_p_channel 0.55     ;# first P track
set w_reset 3.6          ;# S_RST fingers, the widest devices of the P row
set l_reset 0.2          ;# S_RST length
set y_gate [expr {$w_reset + 0.8}]  ;# first gate track, below 0
set p_tracks 3
set gate_tracks 5
set n_tracks 3
set y_nmos [expr {-($y_gate + ($gate_tracks - 1) * $track + 0.3 + 2.39)}]
set y_n_channel [expr {$y_nmos - 0.55}]

# DEVICES
# row x w gate left right
set devices [subst {
    p 10.035 $w_reset RST_B VTOP    RAMP
    p 11.09  $w_reset RST_B RAMP    VTOP
    p 12.95  $w_reset RST_B VTOP    RAMP
    n 10.5 2    SMP_ON    RAMP    OTA_INN
    n 11.5 2    TGT_ON    OTA_INN VTGT
    p 14   0.84 PHI_RST   RST_B   VDDA
    n 14   0.42 PHI_RST   RST_B   VSSA
    n 15   1    SINK_ON   RAMP    SINK
    n 16   1    DUMP_ON   SINK    VDDA
    p 39   0.42 CAL_ON_B  VCTRL   OTA_OUT
    p 40   0.42 PARK_ON_B OTA_OUT VPARK
    n 39.5 0.42 CAL_ON    VCTRL   OTA_OUT
    n 40.5 0.42 PARK_ON   OTA_OUT VPARK
}]

# S_RST is the only device longer than the minimum: at L=0.15 the open switch leaks some
# 0.3 nA into RAMP at ff, 1.62 V, 85 C, where its gate is only 0.22 V above VTOP.
proc length {gate} {
    expr {$gate eq "RST_B" ? $::l_reset : 0.15}
}

# NETS
# One row of PMOS over one row of NMOS, every device a single finger. Each terminal
# leaves on metal1 straight into a channel of metal2 tracks, PMOS drains and sources up
# into the P channel, NMOS ones down into the N channel and all gates into the gate
# channel between the rows. A net that uses more than one channel, or leaves the block,
# rises on metal3 at the x given here.
# S_SINK sits next to S_SMP, so that RAMP reaches it along its own N track, and S_DUMP
# shares the short SINK track. VTGT and RST_B take the third N track, which keeps RAMP's
# track free. S_DUMP's drain rises to the VDDA rail on metal3.
# name P-track gate-track N-track metal3-x pin
set nets {
    VTOP    1 - - 11.6  top
    RAMP    2 - 0 10.3  top
    OTA_INN - - 1 11.0  bottom
    VTGT    - - 2 11.7  bottom
    RST_B   0 1 2 13.5  -
    PHI_RST - 0 - 14.3  bottom
    SINK    - - 1 15.5  bottom
    VDDA    - - 0 16.22 rail
    VCTRL   1 - 0 39.05 top
    OTA_OUT 0 - 1 39.75 top
    VPARK   1 - 0 40.5  top
}

# Break-before-make pair: input inverter, a NOR and two inverters on each side. Side A
# turns on when PHI is high and side B is off, side B when PHI is low and side A is off.
# Both outputs leave the pair on the side that step points to, right for 1 and left for
# -1, and a pair with step -1 is drawn as a mirror image.
proc pair {x0 step phi ib ma ona onab fba mb onb onbb fbb} {
    foreach {s gate left right} [list \
            0 $phi VDDA $ib   1 $ib VDDA $ma    2 $fbb $ma $ona    3 $ona VDDA $onab \
            4 $onab VDDA $fba 5 $phi VDDA $mb   6 $fba $mb $onb    7 $onb VDDA $onbb \
            8 $onbb VDDA $fbb] {
        if {$step < 0} {lassign [list $right $left] left right}
        lappend ::devices p [expr {$x0 + $step * $s}] 0.84 $gate $left $right
    }
    foreach {s gate left right} [list \
            0 $phi VSSA $ib   1 $ib VSSA $ona   2 $fbb $ona VSSA   3 $ona VSSA $onab \
            4 $onab VSSA $fba 5 $phi VSSA $onb  6 $fba $onb VSSA   7 $onb VSSA $onbb \
            8 $onbb VSSA $fbb] {
        if {$step < 0} {lassign [list $right $left] left right}
        lappend ::devices n [expr {$x0 + $step * $s}] 0.42 $gate $left $right
    }
    foreach {net p g n x pin} [list \
            $phi - 0 - 1.25 bottom   $ib 0 1 0 0.5 -     $ma 0 - - - -      $ona 1 3 0 2.0 - \
            $onab 0 4 0 3.5 -        $fba 0 1 0 4.6 -    $mb 0 - - - -      $onb 1 0 0 6.2 - \
            $onbb 0 1 0 7.5 -        $fbb 0 2 0 8.4 -] {
        if {$x ne "-"} {set x [expr {$x0 + $step * $x}]}
        lappend ::nets $net $p $g $n $x $pin
    }
}

# The sink steering pair faces left, towards S_SINK and S_DUMP.
pair 1  1  PHI_SMP  SMP_B  SMPG_M  SMP_ON  SMP_ON_B  SMP_FB  TGTG_M  TGT_ON  TGT_ON_B  TGT_FB
pair 26 -1 PHI_RAMP RAMP_B SINKG_M SINK_ON SINK_ON_B SINK_FB DUMPG_M DUMP_ON DUMP_ON_B DUMP_FB
pair 29 1  PHI_CAL  CAL_B  CALG_M  CAL_ON  CAL_ON_B  CAL_FB  PARKG_M PARK_ON PARK_ON_B PARK_FB

set taps {0 17 28 42}
set x_left -0.8
set x_right 42.8

# PLACEMENT
# PMOS gates are contacted below the diffusion and NMOS gates above it, both facing the
# gate channel.
load ws_switch_draft -silent
foreach {row x w gate left right} $devices {
    set l [length $gate]
    set key $row$w,$l
    if {![info exists cells($key)]} {
        if {$row eq "p"} {
            set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
                w $w l $l nf 1 guard 0 topc 0 botc 1]
        } else {
            set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
                w $w l $l nf 1 guard 0 topc 1 botc 0]
        }
        load ws_switch_draft -silent
    }
    if {$row eq "p"} {
        set y [expr {-$w / 2.0 - 0.18}]
    } else {
        set y [expr {$y_nmos + $w / 2.0 + 0.155}]
    }
    box values 0 0 0 0
    getcell $cells($key) child 0 0 parent [expr {round($x / 0.005)}] [expr {round($y / 0.005)}]
}

# TRACK HEIGHTS
proc track_y {channel number} {
    switch $channel {
        p {return [expr {$::y_p_channel + $number * $::track}]}
        g {return [expr {-$::y_gate - $number * $::track}]}
        n {return [expr {$::y_n_channel - $number * $::track}]}
    }
}

foreach {net p g n x pin} $nets {
    set tracks($net,p) $p
    set tracks($net,g) $g
    set tracks($net,n) $n
    set riser($net) $x
    set pins($net) $pin
}

# The outermost track of each drain channel bounds its supply rail.
set y_vdda [expr {[track_y p [expr {$p_tracks - 1}]] + 0.46}]
set y_vssa [expr {[track_y n [expr {$n_tracks - 1}]] - 0.46}]
set y_top [expr {$y_vdda + 1.5}]
set y_bottom [expr {$y_vssa - 1.5}]

# TERMINALS
# Each terminal gets a metal1 stub from the device to its track (or rail) and a via1.
proc stub {net channel x y_from} {
    if {$net eq "VDDA" && $channel eq "p"} {
        rect metal1 [expr {$x - 0.13}] $y_from [expr {$x + 0.13}] [expr {$::y_vdda + 0.5}]
        return
    }
    if {$net eq "VSSA" && $channel eq "n"} {
        rect metal1 [expr {$x - 0.13}] [expr {$::y_vssa - 0.5}] [expr {$x + 0.13}] $y_from
        return
    }
    set number $::tracks($net,$channel)
    if {$number eq "-"} {error "$net has no track in channel $channel"}
    set y [track_y $channel $number]
    if {$y > $y_from} {
        rect metal1 [expr {$x - 0.13}] $y_from [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] $y_from
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    lappend ::ends($net,$channel) $x
}

foreach {row x w gate left right} $devices {
    set contact [expr {[length $gate] / 2.0 + 0.145}]
    if {$row eq "p"} {
        stub $left p [expr {$x - $contact}] -0.1
        stub $right p [expr {$x + $contact}] -0.1
        stub $gate g $x [expr {-$w - 0.32}]
    } else {
        stub $left n [expr {$x - $contact}] [expr {$y_nmos + 0.1}]
        stub $right n [expr {$x + $contact}] [expr {$y_nmos + 0.1}]
        stub $gate g $x [expr {$y_nmos + $w + 0.275}]
    }
}

# TRACKS AND RISERS
foreach {net p g n x pin} $nets {
    set levels {}
    foreach channel {p g n} {
        if {![info exists ends($net,$channel)]} continue
        set xs $ends($net,$channel)
        if {$x ne "-"} {lappend xs $x}
        set xs [lsort -real $xs]
        set y [track_y $channel $tracks($net,$channel)]
        rect metal2 [expr {[lindex $xs 0] - 0.19}] [expr {$y - 0.14}] \
            [expr {[lindex $xs end] + 0.19}] [expr {$y + 0.14}]
        lappend levels $y
    }
    if {[llength $levels] == 0} {error "$net has no terminal"}
    if {$x eq "-"} {
        if {[llength $levels] > 1 || $pin ne "-"} {error "$net needs a metal3 riser"}
        continue
    }
    set levels [lsort -real $levels]
    set y_low [lindex $levels 0]
    set y_high [lindex $levels end]
    foreach y $levels {
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
    set y_low [expr {$y_low - 0.17}]
    set y_high [expr {$y_high + 0.17}]
    if {$pin eq "top"} {set y_high $y_top}
    if {$pin eq "bottom"} {set y_low $y_bottom}
    if {$pin eq "rail"} {
        set y_high [expr {$y_vdda + 0.5}]
        stack $x $y_high
        set y_high [expr {$y_high + 0.17}]
    }
    rect metal3 [expr {$x - 0.17}] $y_low [expr {$x + 0.17}] $y_high
}

# RAILS, TAPS AND WELL
rect metal1 $x_left $y_vdda $x_right [expr {$y_vdda + 1.0}]
rect metal1 $x_left [expr {$y_vssa - 1.0}] $x_right $y_vssa
rect nwell $x_left [expr {-$w_reset - 0.6}] $x_right 0.45
foreach x $taps {
    rect nsubdiff [expr {$x - 0.205}] -0.9 [expr {$x + 0.205}] 0
    rect nsubdiffcont [expr {$x - 0.085}] -0.78 [expr {$x + 0.085}] -0.12
    rect locali [expr {$x - 0.085}] -0.86 [expr {$x + 0.085}] -0.04
    area [expr {$x - 0.085}] -0.78 [expr {$x + 0.085}] -0.12
    sky130::mcon_draw
    rect metal1 [expr {$x - 0.13}] -0.7 [expr {$x + 0.13}] [expr {$y_vdda + 0.5}]

    set y $y_nmos
    rect psubdiff [expr {$x - 0.205}] $y [expr {$x + 0.205}] [expr {$y + 0.9}]
    rect psubdiffcont [expr {$x - 0.085}] [expr {$y + 0.12}] [expr {$x + 0.085}] [expr {$y + 0.78}]
    rect locali [expr {$x - 0.085}] [expr {$y + 0.04}] [expr {$x + 0.085}] [expr {$y + 0.86}]
    area [expr {$x - 0.085}] [expr {$y + 0.12}] [expr {$x + 0.085}] [expr {$y + 0.78}]
    sky130::mcon_draw
    rect metal1 [expr {$x - 0.13}] [expr {$y_vssa - 0.5}] [expr {$x + 0.13}] [expr {$y + 0.7}]
}

# PORTS
# The block is flattened so that no generated subcell lies beside it in build/layout.
# Supplies are labelled on their rails, every other port on the end of its metal3 riser.
flatten ws_switch
load ws_switch
box values 0 0 0 0
set index 1
foreach name {VDDA VSSA PHI_RST PHI_RAMP PHI_SMP PHI_CAL VTOP RAMP VTGT OTA_INN SINK
              OTA_OUT VCTRL VPARK} {
    switch $name {
        VDDA {area $x_left $y_vdda [expr {$x_left + 1.0}] [expr {$y_vdda + 1.0}]; set layer metal1}
        VSSA {area $x_left [expr {$y_vssa - 1.0}] [expr {$x_left + 1.0}] $y_vssa; set layer metal1}
        default {
            set x $riser($name)
            if {$pins($name) eq "top"} {
                area [expr {$x - 0.17}] [expr {$y_top - 0.5}] [expr {$x + 0.17}] $y_top
            } else {
                area [expr {$x - 0.17}] $y_bottom [expr {$x + 0.17}] [expr {$y_bottom + 0.5}]
            }
            set layer metal3
        }
    }
    label $name c $layer
    port make $index
    incr index
}

save ws_switch
gds write ws_switch
quit -noprompt
