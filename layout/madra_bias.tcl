drc off
crashbackups stop
snap internal
cellname create madra_bias
load madra_bias

source layout/draw.tcl

# ============================================================================
# CHANNELS
# NMOS gates below the NMOS row, the two rows' diffusion columns in a channel each between the
# rows, PMOS gates above the PMOS row. The NMOS and PMOS columns never share a channel, so they
# cannot meet at one x. Tracks are ordered to keep headroom off low_supply, counting off ready and
# the two outputs off each other.
tracks gate_n 0.6 {headroom vbn low_supply pd counting slope ready sense}
tracks diff_n 10.6 {ib_a vss ib_b vbn headroom vbp low_supply degen sense drained counting delay ready held awake slope}
tracks diff_p 20.2 {ib_a vdd ib_b vbn headroom vbp low_supply sense hysteresis counting delay ready awake}
tracks gate_p 35.0 {headroom vbp pd counting awake delay ready}

set row(n) 5.8
set row(p) 34.0

# ROW PLACEMENT
# Strips go left to right from a cursor at the last diffusion column placed.
set cursor 0.0

proc strip {side name model w l cols gates {gap 1.2}} {
    set x0 [expr {$::cursor + $gap}]
    fet $name $model $w $l $x0 $::row($side) [expr {$side eq "n" ? "down" : "up"}] $cols $gates
    if {$side eq "n"} {
        sd $name diff_n
        gates $name gate_n
    } else {
        sd $name diff_p
        gates $name gate_p
    }
    set ::cursor [expr {$x0 + ([llength $cols] - 1) * ($l + 0.29)}]
}

proc rowtap {side} {
    set x [expr {$::cursor + 0.8}]
    if {$side eq "n"} {
        tapcol p $x [expr {$::row(n) - 0.8}] [expr {$::row(n) + 1.2}]
        column vss $x [expr {$::row(n) + 0.5}] diff_n
    } else {
        tapcol n $x [expr {$::row(p) - 1.2}] [expr {$::row(p) + 0.8}]
        column vdd $x [expr {$::row(p) - 0.5}] diff_p
    }
    lappend ::taps($side) $x
    set ::cursor $x
}

# Taps along each row beyond the gate contacts, on local interconnect only, so the gate columns
# cross them. They join the row's tap columns and keep every device within the 15 um that
# latch-up allows.
proc tapline {side} {
    set x1 [lindex $::taps($side) 0]
    set x2 [lindex $::taps($side) end]
    if {$side eq "n"} {
        set y [expr {$::row(n) - 0.8}]
        R psc "" $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
        R psd "" [expr {$x1 - 0.12}] [expr {$y - 0.205}] [expr {$x2 + 0.12}] [expr {$y + 0.205}]
    } else {
        set y [expr {$::row(p) + 0.8}]
        R nsc "" $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
        R nsd "" [expr {$x1 - 0.12}] [expr {$y - 0.205}] [expr {$x2 + 0.12}] [expr {$y + 0.205}]
    }
    R li "" [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
}

# ============================================================================
# NMOS ROW
proc nmos_row {} {
    rowtap n

    # Degeneration resistor, lying along the row with degen at its left end
    set cell [device res_high_po_0p69 l 18]
    set x [expr {$::cursor + 1.5 + 11.08}]
    set y [expr {$::row(n) + 1.0}]
    box values 0 0 0 0
    getcell $cell 90 child 0 0 parent [g $x]um [g $y]um
    identify resistor
    foreach {net end} {degen -1 vss 1} {
        set pad [expr {$x + $end * 10.0}]
        lappend ::shapes [list m1 $net [g [expr {$pad - 1.05}]] [g [expr {$y - 0.295}]] [g [expr {$pad + 1.05}]] [g [expr {$y + 0.295}]]]
        column $net $pad $y diff_n
    }
    set ::cursor [expr {$x + 11.08 + 0.7}]
    rowtap n

    # Supply slope mirror, ready delay and output stage
    strip n slope_diode nfet_01v8 0.42 1 {slope vss} {slope} 0.8
    strip n slope_mirror nfet_01v8 1.68 1 {drained vss} {slope}
    strip n delay_n nfet_01v8 0.42 0.5 {slope vss delay vss delay drained} {pd sense low_supply pd counting}
    strip n threshold nfet_01v8 0.5 4 {counting vss held} {vbn vbn}
    strip n hold nfet_01v8 0.42 0.5 {counting held} {ready}
    strip n ready_n nfet_01v8 0.5 0.5 {vss ready vss} {pd counting}
    rowtap n

    # Supply check, then the 1:4 pair as XMN2A XMN2B, XMN1, XMN2C XMN2D with shorted dummies at
    # its ends and beside XMN1, then the sense sink XMSN of the same size
    strip n check_n nfet_01v8 1 4 {low_supply vss headroom} {headroom vbn} 0.8
    strip n pair_left nfet_01v8 4 2 {vbp vbp degen vbp} {vbp vbn vbn}
    strip n pair_middle nfet_01v8 4 2 {vbn vbn vss vss} {vbn vbn vss} 0.9
    strip n pair_right nfet_01v8 4 2 {vbp degen vbp vbp} {vbn vbn vbp} 0.9
    strip n sense_sink nfet_01v8 4 2 {vss sense} {vbn}
    foreach {name end} {pair_left first pair_middle first pair_middle last pair_right last} {
        tie $name $end
    }
    rowtap n

    # Start-up and power-down switches
    strip n startup nfet_01v8 1 0.5 {vbp vbn vss} {sense pd} 0.8
    strip n off_sense nfet_01v8 0.42 0.5 {awake vss sense} {pd pd}
    strip n off_outputs nfet_01v8 0.42 0.5 {ib_a vss ib_b} {pd pd}
    rowtap n
    tapline n
    return $::cursor
}

# ============================================================================
# PMOS ROW
# The four 12/2 mirror devices are two fingers of 6 um each in islands of XMPA and XMP3, XMP4 and
# XMPB, then the same mirrored, which centres every device on the middle of the group. The
# continuous models leak more per width at narrower fingers: with 3 um fingers the supply current
# in power-down at ff_hot doubled. XMCP and XMHP follow at their own 3 um width.
proc pmos_row {} {
    set ::cursor 0.0
    rowtap p
    strip p pull_up pfet_01v8 0.42 20 {sense vdd} {pd} 0.8
    strip p charge pfet_01v8_lvt 0.84 8 {delay vdd} {vbp} 1.5
    rowtap p
    strip p output pfet_01v8 1 0.5 {vbp vdd ready_p ready} {awake pd counting} 0.8
    strip p awake_p pfet_01v8 0.42 0.5 {awake vdd} {pd}
    strip p hysteresis_p pfet_01v8 0.42 0.5 {low_supply hysteresis} {ready}
    strip p count pfet_01v8 2 0.5 {counting vdd} {delay}
    rowtap p
    strip p mirror_west pfet_01v8_lvt 6 2 {vdd vdd} {vdd} 1.5
    foreach {name cols} {mirror1 {ib_a vdd vbn} mirror2 {vbp vdd ib_b} mirror3 {ib_b vdd vbp} mirror4 {vbn vdd ib_a}} {
        strip p $name pfet_01v8_lvt 6 2 $cols {vbp vbp} 0.9
    }
    strip p mirror_east pfet_01v8_lvt 6 2 {vdd vdd} {vdd} 0.9
    tie mirror_west first
    tie mirror_east first
    strip p check_p pfet_01v8_lvt 3 4 {low_supply vdd hysteresis} {vbp vbp}
    strip p headroom_p pfet_01v8_lvt 6 4 {headroom vdd headroom} {headroom headroom}
    rowtap p
    tapline p
    set east [expr {$::cursor + 0.8}]
    R nwell "" -0.2 [expr {$::row(p) - 6.4}] $east [expr {$::row(p) + 1.4}]
    return $east
}

# ============================================================================
# CAPACITORS
# One row above the PMOS gates. Both plates leave downwards on metal4 (the top plate from its
# middle, the bottom plate from the kit's strap on its right edge) and drop onto metal3 risers
# below the row, which keeps other metal3 away from the MIMs.
set mim(bottom) 41.4
set mim(landing) 39.4

proc mim {name w x top bottom} {
    set y [expr {$::mim(bottom) + $w / 2.0}]
    set half [expr {$w / 2.0}]
    place $name [device cap_mim_m3_1 w $w l $w] $x $y
    lappend ::shapes [list m3 $bottom [g [expr {$x - $half - 0.93}]] [g [expr {$y - $half - 0.2}]] [g [expr {$x + $half + 0.93}]] [g [expr {$y + $half + 0.2}]]]
    lappend ::shapes [list m4 $top [g [expr {$x - $half - 0.535}]] [g [expr {$y - $half + 0.195}]] [g [expr {$x + $half - 0.925}]] [g [expr {$y + $half - 0.195}]]]
    lappend ::shapes [list m4 $bottom [g [expr {$x + $half + 0.43}]] [g [expr {$y - $half - 0.14}]] [g [expr {$x + $half + 0.91}]] [g [expr {$y + $half + 0.14}]]]
    set plates [list $top [expr {$x - 2.0}] $bottom [expr {$x + $half + 0.67}]]
    foreach {net xs} $plates {
        V m4 $net $xs $::mim(landing) [expr {$y - $half + 1.0}] 0.6
        via 3 $xs $::mim(landing) $net
    }
    return $plates
}

# Bottom plates 1.4 um apart keep each MIM 1.6 um from its neighbour's plate, beyond the 1.34 um
# that Magic's rules ask.
proc capacitors {x} {
    set risers {}
    foreach {name w top bottom} {
        decouple_n 16 vbn vss   delay_c 11 delay vss   decouple_p 16 vbp vdd   slope_c 16 vdd slope
    } {
        set x [expr {$x + $w / 2.0 + 0.93}]
        lappend risers {*}[mim $name $w $x $top $bottom]
        set x [expr {$x + $w / 2.0 + 0.93 + 1.4}]
    }
    return $risers
}

# ============================================================================
# RISERS AND PORTS
# Nets that cross channels climb on metal3, the capacitor nets from their landings.

# A riser's via2 close to a column's via1 on the same track would leave a notch in the track, so
# the two pads are filled into one.
proc climb {net x y1 y2 channels} {
    riser $net $x $y1 $y2 $channels
    foreach channel $channels {
        set y [track $channel $net]
        foreach other [lindex [array get ::vias $channel,$net] 1] {
            if {abs($other - $x) < 0.8} {
                R m2 $net [expr {min($other, $x) - 0.14}] [expr {$y - 0.19}] [expr {max($other, $x) + 0.14}] [expr {$y + 0.19}]
            }
        }
    }
}

proc risers {landings} {
    set reach {
        vbn {gate_n diff_n diff_p} vbp {diff_n diff_p gate_p} delay {diff_n diff_p gate_p}
        slope {gate_n diff_n} vss {diff_n} vdd {diff_p}
    }
    set taken {}
    foreach {net x} $landings {
        set channels [dict get $reach $net]
        set low [tcl::mathfunc::min {*}[lmap channel $channels {track $channel $net}]]
        climb $net $x $low $::mim(landing) $channels
        set ::port($net) [list m3 $x [expr {$::mim(landing) - 0.6}]]
        lappend taken $x
    }

    # Each other riser stands at the median of its tracks' ends, moved east until it clears the
    # risers already placed, so that no track runs further than it must.
    foreach {net channels} {
        headroom {gate_n diff_n diff_p gate_p}   low_supply {gate_n diff_n diff_p}   sense {gate_n diff_n diff_p}
        counting {gate_n diff_n diff_p gate_p}   ready {gate_n diff_n diff_p gate_p}   awake {diff_n diff_p gate_p}
        pd {gate_n gate_p}   ib_a {diff_n diff_p}   ib_b {diff_n diff_p}
    } {
        set ends {}
        foreach channel $channels {lappend ends {*}$::span($channel,$net)}
        set x [lindex [lsort -real $ends] [expr {[llength $ends] / 2}]]
        while {[lsearch -exact [lmap other $taken {expr {abs($other - $x) < 0.9}}] 1] >= 0} {
            set x [expr {$x + 0.9}]
        }
        lappend taken $x
        set ys [lmap channel $channels {track $channel $net}]
        climb $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $channels
        if {$net in {pd ready ib_a ib_b}} {set ::port($net) [list m3 $x [expr {[track [lindex $channels end] $net] - 0.3}]]}
    }
}

proc ports {} {
    foreach net [array names ::port] {
        lassign $::port($net) layer x y
        box values [g $x]um [g $y]um [g $x]um [g $y]um
        label $net c $layer
    }
}

# ============================================================================
# CELL
# A drawing error must stop make, and Magic alone would carry on at its prompt.
if {[catch {
    set east [nmos_row]
    set east [expr {max($east, [pmos_row])}]
    risers [capacitors [expr {$east / 2.0 - 36.0}]]
    lay_tracks
    ports
    check_shorts
    file mkdir build/layout
    gds write build/layout/madra_bias.gds
} problem]} {
    puts stderr "madra_bias: $problem"
    exit 1
}
quit -noprompt
