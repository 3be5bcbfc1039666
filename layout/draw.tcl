# DRAWING HELPERS
# Coordinates are in um. Every strap is registered with its net, and a short check at the end
# refuses the drawing if two nets touch or come closer than the metal spacing.
set shapes {}

# Mirroring: while mirror is set, every x is reflected about x = 0.
set mirror 0
proc X {x} {
    return [expr {$::mirror ? -$x : $x}]
}

proc g {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc R {layer net x1 y1 x2 y2} {
    set x1 [X $x1]
    set x2 [X $x2]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
    if {$net ne ""} {lappend ::shapes [list $layer $net [g $x1] [g $y1] [g $x2] [g $y2]]}
}

proc H {layer net y x1 x2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    R $layer $net $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc V {layer net x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    R $layer $net [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Vias through the kit's procs; pads registered as they draw them
proc via {level x y net} {
    lassign [dict get {1 {0.26 m1 0.18 0.13 m2 0.13 0.18} 2 {0.28 m2 0.14 0.19 m3 0.19 0.165}
                       3 {0.32 m3 0.21 0.16 m4 0.165 0.165} 4 {1.18 m4 0.59 0.59 m5 0.71 0.71}} $level] \
        size lower lx ly upper ux uy
    set half [expr {$size / 2.0}]
    set x [X $x]
    box values [g [expr {$x - $half}]]um [g [expr {$y - $half}]]um [g [expr {$x + $half}]]um [g [expr {$y + $half}]]um
    sky130::via${level}_draw
    foreach {layer hx hy} [list $lower $lx $ly $upper $ux $uy] {
        lappend ::shapes [list $layer $net [g [expr {$x - $hx}]] [g [expr {$y - $hy}]] [g [expr {$x + $hx}]] [g [expr {$y + $hy}]]]
    }
}

proc stack {x y from to net} {
    for {set level $from} {$level < $to} {incr level} {via $level $x $y $net}
    # A via landing alone is under metal3's minimum area
    if {$from < 3 && $to > 3} {R m3 $net [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]}
}

# TRANSISTOR STRIPS
# One kit device of nf fingers. cols names the net of each diffusion column, gates the net of
# each finger. face "down" puts the gate contacts below the diffusion and y0 is its lower edge;
# "up" puts them above and y0 is its upper edge. x0 is column 0 before mirroring.
array set made {}

proc device {model args} {
    set key [list $model {*}$args]
    if {![info exists ::made($key)]} {
        set ::made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args guard 0]
    }
    return $::made($key)
}

proc fet {name model w l x0 y0 face cols gates} {
    set nf [expr {[llength $cols] - 1}]
    set pitch [expr {$l + 0.29}]
    set up [expr {$face eq "up"}]
    set pmos [string match p* $model]
    set bottom [expr {$up ? $y0 - $w : $y0}]
    # The generator centres the device with its contact row, so the diffusion sits off its origin.
    set shift [expr {$pmos ? 0.18 : 0.155}]
    set cell [device $model w $w l $l nf $nf topc $up botc [expr {!$up}]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [g [X [expr {$x0 + $nf * $pitch / 2.0}]]]um \
        [g [expr {$bottom + $w / 2.0 + ($up ? $shift : -$shift)}]]um
    identify $name

    set xs {}
    foreach net $cols {
        set x [expr {$x0 + [llength $xs] * $pitch}]
        lappend xs $x
        lappend ::shapes [list m1 $net [g [expr {[X $x] - 0.115}]] [g $bottom] [g [expr {[X $x] + 0.115}]] [g [expr {$bottom + $w}]]]
    }
    set pad [expr {$up ? $bottom + $w + ($pmos ? 0.32 : 0.275) : $bottom - ($pmos ? 0.32 : 0.275)}]
    set groups {}
    set start 0
    for {set f 0} {$f < $nf} {incr f} {
        if {$f + 1 < $nf && [lindex $gates [expr {$f + 1}]] eq [lindex $gates $f]} continue
        set x1 [expr {$x0 + ($start + 0.5) * $pitch - ($l - 0.04) / 2.0}]
        set x2 [expr {$x0 + ($f + 0.5) * $pitch + ($l - 0.04) / 2.0}]
        R m1 [lindex $gates $f] $x1 [expr {$pad - 0.115}] $x2 [expr {$pad + 0.115}]
        lappend groups [list [lindex $gates $f] [g $x1] [g $x2] [g $pad]]
        set start [expr {$f + 1}]
    }
    set ::strip($name) [list $xs $cols $bottom [expr {$bottom + $w}] $up $groups]
}

# Tie a dummy finger's gate to the outer column beside it
proc tie {name end} {
    lassign $::strip($name) xs cols bottom top up groups
    set group [lindex $groups [expr {$end eq "first" ? 0 : "end"}]]
    set x [lindex $xs [expr {$end eq "first" ? 0 : "end"}]]
    lassign $group net x1 x2 pad
    R m1 $net [expr {min($x - 0.115, $x1)}] [expr {$pad - 0.115}] [expr {max($x + 0.115, $x2)}] [expr {$pad + 0.115}]
    V m1 $net $x $pad [expr {($bottom + $top) / 2.0}] 0.23
}

# CHANNELS
# A channel holds one horizontal metal2 track per net. Columns reach their track on metal1.
# Spans are kept in drawn coordinates and the tracks are painted once, unmirrored.
proc tracks {channel y0 nets} {
    foreach net $nets {
        if {$net ne "-"} {set ::track($channel,$net) $y0}
        set y0 [expr {$y0 + 0.6}]
    }
}

proc track {channel net} {
    return $::track($channel,$net)
}

proc reach {channel net x} {
    set x [X $x]
    set key $channel,$net
    if {![info exists ::span($key)]} {
        set ::span($key) [list $x $x]
    } else {
        lassign $::span($key) x1 x2
        set ::span($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    }
}

proc tap {channel net x} {
    set y $::track($channel,$net)
    reach $channel $net $x
    # Columns of two rows that meet within a via's pitch share one via
    foreach other [lindex [array get ::vias $channel,$net] 1] {
        if {abs($other - [X $x]) < 0.55} {
            set other [X $other]
            R m1 $net [expr {min($other, $x) - 0.13}] [expr {$y - 0.13}] [expr {max($other, $x) + 0.13}] [expr {$y + 0.13}]
            return
        }
    }
    lappend ::vias($channel,$net) [X $x]
    via 1 $x $y $net
}

# A metal1 column from y to its net's track
proc column {net x y channel} {
    V m1 $net $x $y $::track($channel,$net) 0.23
    tap $channel $net $x
}

proc sd {name channel} {
    lassign $::strip($name) xs cols bottom top
    foreach x $xs net $cols {
        if {![info exists ::track($channel,$net)]} continue
        column $net $x [expr {($bottom + $top) / 2.0}] $channel
    }
}

# Gate groups down or up to their tracks, from the middle of each group
proc gates {name channel} {
    foreach group [lindex $::strip($name) 5] {
        lassign $group net x1 x2 pad
        if {[info exists ::track($channel,$net)]} {
            column $net [expr {($x1 + $x2) / 2.0}] $pad $channel
        }
    }
}

# Vertical tap column (p: substrate to vss, n: well to vdd) with its metal1
proc tapcol {kind x y1 y2} {
    set net [expr {$kind eq "p" ? "vss" : "vdd"}]
    R [expr {$kind eq "p" ? "psc" : "nsc"}] "" [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    R [expr {$kind eq "p" ? "psd" : "nsd"}] "" [expr {$x - 0.205}] [expr {$y1 - 0.12}] [expr {$x + 0.205}] [expr {$y2 + 0.12}]
    R li "" [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    R mcon "" [expr {$x - 0.085}] [expr {$y1 + 0.05}] [expr {$x + 0.085}] [expr {$y2 - 0.05}]
    R m1 $net [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc lay_tracks {} {
    foreach key [array names ::span] {
        lassign $::span($key) x1 x2
        H m2 [lindex [split $key ,] 1] $::track($key) [expr {$x1 - 0.13}] [expr {$x2 + 0.13}]
    }
}

# Gate group i of a strip: its net, ends and contact row
proc gate {name i} {
    return [lindex $::strip($name) 5 $i]
}

proc gate_x {name i} {
    lassign [gate $name $i] net x1 x2
    return [expr {($x1 + $x2) / 2.0}]
}

# A riser is a vertical metal3 line with a via2 onto each track of its net that it crosses.
proc riser {net x y1 y2 {channels {}}} {
    V m3 $net $x $y1 $y2
    foreach channel $channels {
        via 2 $x $::track($channel,$net) $net
        reach $channel $net $x
    }
}

# Substrate and well taps: a strip of contacts under a metal1 rail
proc ptap {x1 x2 y} {
    lassign [lsort -real [list [X $x1] [X $x2]]] u1 u2
    box values [g $u1]um [g [expr {$y - 0.085}]]um [g $u2]um [g [expr {$y + 0.085}]]um
    sky130::subconn_draw
    R mcon "" [expr {$x1 + 0.05}] [expr {$y - 0.085}] [expr {$x2 - 0.05}] [expr {$y + 0.085}]
    R m1 vss [expr {$x1 - 0.1}] [expr {$y - 0.25}] [expr {$x2 + 0.1}] [expr {$y + 0.25}]
}

proc ntap {x1 x2 y} {
    R nsc "" $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    R nsd "" [expr {$x1 - 0.12}] [expr {$y - 0.205}] [expr {$x2 + 0.12}] [expr {$y + 0.205}]
    R li "" [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    R mcon "" [expr {$x1 + 0.05}] [expr {$y - 0.085}] [expr {$x2 - 0.05}] [expr {$y + 0.085}]
    R m1 vdd [expr {$x1 - 0.1}] [expr {$y - 0.25}] [expr {$x2 + 0.1}] [expr {$y + 0.25}]
}

# Kit cell placed with its origin at (x, y)
proc place {name cell x y} {
    box values 0 0 0 0
    getcell $cell {*}[expr {$::mirror ? "h" : ""}] child 0 0 parent [g [X $x]]um [g $y]um
    identify $name
}

# SHORT CHECK
# Metal of two nets that overlaps or lies closer than the layer's spacing is a drawing error.
proc check_shorts {} {
    set space {li 0.17 m1 0.14 m2 0.14 m3 0.3 m4 0.3 m5 1.6}
    set found 0
    foreach layer [dict keys $space] {
        set rule [dict get $space $layer]
        set list [lsort -real -index 2 [lsearch -all -inline -index 0 $::shapes $layer]]
        set count [llength $list]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $list $i] - net x1 y1 x2 y2
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $list $j] - other u1 v1 u2 v2
                if {$u1 >= $x2 + $rule} break
                if {$other eq $net || $v1 >= $y2 + $rule || $y1 >= $v2 + $rule} continue
                set dx [expr {max(0, $u1 - $x2, $x1 - $u2)}]
                set dy [expr {max(0, $v1 - $y2, $y1 - $v2)}]
                if {$dx * $dx + $dy * $dy < $rule * $rule - 1e-6} {
                    puts stderr "short: $layer $net ($x1 $y1 $x2 $y2) and $other ($u1 $v1 $u2 $v2)"
                    incr found
                }
            }
        }
    }
    if {$found} {error "$found pairs of nets touch"}
}
