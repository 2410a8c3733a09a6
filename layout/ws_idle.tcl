source [file join [file dirname [info script]] primitives.tcl]

# HEIGHTS
# PMOS drains end at 0 and NMOS drains start at y_nmos. The gate contact of a W=1 NMOS
# reaches 1.39 um above its drain and stays 0.3 um clear of the last gate track.
set track 0.42           ;# metal2 track pitch, um
set y_p_channel 0.55     ;# first P track
set w_header 5           ;# header fingers, the widest devices of the P row
set y_gate [expr {$w_header + 0.8}]  ;# first gate track, below 0
set p_tracks 4
set gate_tracks 3
set n_tracks 4
set y_nmos [expr {-($y_gate + ($gate_tracks - 1) * $track + 0.3 + 1.39)}]
set y_n_channel [expr {$y_nmos - 0.55}]

# DEVICES
# Input inverter and buffer, the OTA bias gate with its pull-up, then the sixteen header
# fingers, every one its own diffusion between VDDA and VDDA_CMP. A PMOS and an NMOS at the
# same x must share their gate net, since both gate stubs run on metal1 at that x.
# row x w gate left right
set devices {
    p 1.0 0.84 PHI_IDLE VDDA    IDLE_B
    n 1.0 0.42 PHI_IDLE VSSA    IDLE_B
    p 2.2 0.84 IDLE_B   VDDA    IDLE_ON
    n 2.2 0.42 IDLE_B   VSSA    IDLE_ON
    p 3.4 0.42 IDLE_B   VDDA    VBP_OTA
    p 4.6 1    IDLE_ON  VBP     VBP_OTA
    n 3.4 1    IDLE_B   VBP     VBP_OTA
}
for {set k 0} {$k < 16} {incr k} {
    lappend devices p [expr {6.5 + 1.1 * $k}] $w_header IDLE_ON VDDA VDDA_CMP
}

proc length {gate} {
    return 0.15
}

# NETS
# One row of PMOS over one row of NMOS. Each terminal leaves on metal1 straight into a
# channel of metal2 tracks, PMOS drains and sources up into the P channel, NMOS ones down
# into the N channel and all gates into the gate channel between the rows. A net that uses
# more than one channel, or leaves the block, rises on metal3 at the x given here.
# name P-track gate-track N-track metal3-x pin
set nets {
    PHI_IDLE - 0 - 0.5  bottom
    IDLE_B   0 1 0 1.6  -
    IDLE_ON  1 2 1 2.8  -
    VBP      2 - 2 4.0  top
    VBP_OTA  3 - 3 5.3  top
    VDDA_CMP 0 - - 23.8 top
}

set taps {0 24.5}
set x_left -0.8
set x_right 25.3

# PLACEMENT
# PMOS gates are contacted below the diffusion and NMOS gates above it, both facing the
# gate channel.
load ws_idle_draft -silent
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
        load ws_idle_draft -silent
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
rect nwell $x_left [expr {-$w_header - 0.6}] $x_right 0.45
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
flatten ws_idle
load ws_idle
box values 0 0 0 0
set index 1
foreach name {VDDA VSSA PHI_IDLE VBP VBP_OTA VDDA_CMP} {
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

save ws_idle
gds write ws_idle
quit -noprompt
