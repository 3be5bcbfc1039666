drc off
crashbackups stop
snap internal
cellname create madra_mdac
load madra_mdac

source layout/draw.tcl

# ============================================================================
# SOUTH BUS
# Controls, references and the feedback nets run under the whole cell on metal2.
tracks bus 0.6 {- dn dpb c1rb vrefn vrefp vcm c2zb c2z c1zb c1z ampb amp smpb smp rstb rst fbn fbp}
tracks bus 0.6 {- dnb dp c1r}

# ============================================================================
# SWITCH BLOCKS
# Transmission gates in two rows with their diffusion columns running through a channel of
# tracks: NMOS below with gates down, PMOS above with gates up. The reset gate and its dummy
# share one strip mirrored about its middle column, so the summing node sees the two feedback
# nets alike. PMOS gates go up to a local bus and down the outer edge; NMOS gates and the
# feedback columns go straight down to the south bus.
set block(west) -56.6
set block(pad_n) 13.4
set block(n) 13.675
set block(p) 27.0
set block(pad_p) 27.32

proc switches {side} {
    global block
    set ::mirror [expr {$side eq "n"}]
    set map [expr {$side eq "p" ? {} : {sump sumn inp inn b1p b1n b2p b2n fbp fbn fbn fbp}}]
    set xb $block(west)
    set yn $block(n)
    set yp $block(p)
    set c sw$side
    tracks $c 18.3 [string map $map {vrefn - vcm inp b1p b2p sump vrefp}]
    tracks $c-amp 18.9 [string map $map {fbp}]
    tracks $c-rst 18.9 {fbp fbn}
    tracks $c-bus 29.4 {rstb ampb smpb dpb c2zb c1zb c1rb}
    if {$side eq "n"} {tracks $c-bus 31.2 {dnb}}

    # Reference and common-mode selects, one finger each
    set select [dict get {
        p {{0.6 {vrefp b1p} c1rb {} {}} {2.2 {b1p vcm} c1zb {b1p vcm} c1z}
           {3.8 {vcm b2p} c2zb {vcm b2p} c2z} {5.4 {b2p vrefp} dpb {b2p vrefn} dn}}
        n {{0.6 {} {} {vrefn b1n} c1r} {2.2 {b1n vcm} c1zb {b1n vcm} c1z}
           {3.8 {vcm b2n} c2zb {vcm b2n} c2z} {5.4 {b2n vrefp} dnb {b2n vrefn} dp}}} $side]
    set k 0
    foreach entry $select {
        lassign $entry x pcols pgate ncols ngate
        if {$pcols ne {}} {fet ${c}selp$k pfet_01v8_lvt 4 0.35 [expr {$xb + $x}] $yp up $pcols $pgate}
        if {$ncols ne {}} {fet ${c}seln$k nfet_01v8_lvt 4 0.35 [expr {$xb + $x}] $yn down $ncols $ngate}
        incr k
    }

    # Sampling gates of C1 and C2 share their input columns
    set cols [string map $map {inp b1p inp b1p inp b1p inp b2p inp b2p inp b2p inp}]
    fet ${c}smpn nfet_01v8_lvt 4 0.35 [expr {$xb + 7.2}] $yn down $cols [lrepeat 12 smp]
    fet ${c}smpp pfet_01v8_lvt 4 0.35 [expr {$xb + 7.2}] $yp up $cols [lrepeat 12 smpb]

    # Amplify gate
    set cols [string map $map {b1p fbp b1p}]
    fet ${c}ampn nfet_01v8_lvt 5 0.35 [expr {$xb + 16.0}] $yn down $cols {amp amp}
    fet ${c}ampp pfet_01v8_lvt 5 0.35 [expr {$xb + 16.0}] $yp up $cols {ampb ampb}

    # Reset gate and its dummy
    set cols [string map $map {sump fbp sump fbn sump}]
    fet ${c}rstn nfet_01v8_lvt 4 0.35 [expr {$xb + 18.6}] $yn down $cols {rst rst vss vss}
    fet ${c}rstp pfet_01v8_lvt 4 0.35 [expr {$xb + 18.6}] $yp up $cols {rstb rstb vdd vdd}

    # Columns to the channel
    foreach name [array names ::strip $c*] {
        sd $name $c
    }
    sd ${c}ampn $c-amp
    sd ${c}ampp $c-amp
    sd ${c}rstn $c-rst
    sd ${c}rstp $c-rst

    # NMOS gates down to the bus
    foreach {name i x} [list ${c}seln1 0 {} ${c}seln2 0 {} ${c}seln3 0 {} ${c}smpn 0 {} \
                           ${c}ampn 0 [expr {$xb + 15.7}] ${c}rstn 0 [expr {$xb + 18.2}]] {
        lassign [gate $name $i] net x1 x2 y
        if {$x eq {}} {set x [gate_x $name $i]}
        R m1 $net [expr {min($x1, $x - 0.18)}] [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
        stack $x $y 1 3 $net
        riser $net $x [track bus $net] $y bus
    }
    if {$side eq "n"} {
        set x [gate_x ${c}seln0 0]
        stack $x $block(pad_n) 1 3 c1r
        riser c1r $x [track bus c1r] $block(pad_n) bus
    }

    # Dummy gates to the rails
    lassign [gate ${c}rstn 1] net x1 x2 y
    V m1 vss [expr {($x1 + $x2) / 2.0}] 12.4 $y 0.3
    lassign [gate ${c}rstp 1] net x1 x2 y
    V m1 vdd [expr {($x1 + $x2) / 2.0}] $y 28.4 0.3

    # Feedback columns straight down
    foreach {channel net x} [list $c-amp [string map $map fbp] [expr {$xb + 16.64}] \
                                 $c-rst [string map $map fbp] [expr {$xb + 19.24}] \
                                 $c-rst [string map $map fbn] [expr {$xb + 20.52}]] {
        set y [track $channel $net]
        via 2 $x $y $net
        riser $net $x [track bus $net] $y bus
    }

    # PMOS gates up to the local bus
    foreach name [list ${c}selp0 ${c}selp1 ${c}selp2 ${c}selp3 ${c}smpp ${c}ampp ${c}rstp] {
        if {![info exists ::strip($name)]} continue
        lassign [gate $name 0] net
        set x [gate_x $name 0]
        stack $x $block(pad_p) 1 3 $net
        riser $net $x $block(pad_p) [track $c-bus $net] $c-bus
    }

    # Outer edge: local bus, references and supplies down to the south bus
    set slots [list rstb ampb smpb [expr {$side eq "p" ? "dpb" : "dnb"}] c2zb c1zb c1rb vcm vrefp vrefn vdd vss]
    foreach net $slots {
        set slot($net) [expr {$xb - 1.0 - 0.8 * [lsearch $slots $net]}]
    }
    foreach net [lrange $slots 0 6] {
        if {$net eq "c1rb" && $side eq "n"} continue
        riser $net $slot($net) [track bus $net] [track $c-bus $net] [list $c-bus bus]
    }
    foreach net {vcm vrefp vrefn} {
        riser $net $slot($net) [track bus $net] [track $c $net] [list $c bus]
    }
    reach $c [string map $map inp] [expr {$xb - 10.6}]
    set ::port([string map $map inp]) [list m2 [X [expr {$xb - 10.4}]] [track $c [string map $map inp]]]

    # Taps, wells and supplies
    ptap [expr {$xb + 0.2}] [expr {$xb + 21.2}] 12.4
    ntap [expr {$xb + 0.2}] [expr {$xb + 21.2}] 28.4
    R nwell "" [expr {$xb - 0.2}] 21.5 [expr {$xb + 21.6}] 29.0
    H m1 vss 12.4 $slot(vss) [expr {$xb + 0.5}] 0.5
    H m1 vdd 28.4 $slot(vdd) [expr {$xb + 0.5}] 0.5
    stack $slot(vss) 12.4 1 3 vss
    stack $slot(vdd) 28.4 1 3 vdd

    # Bottom plates to the array's verticals, summing node to its trunk
    tap $c [string map $map b1p] -29
    tap $c [string map $map b2p] -25
    set y [track $c [string map $map sump]]
    reach $c [string map $map sump] -34.7
    stack -34.7 $y 2 4 [string map $map sump]
    H m4 [string map $map sump] $y -34.9 -33.5 0.6
    set ::mirror 0
}

# ============================================================================
# CAPACITOR ARRAY
# Sixteen 125 fF units in rows of one side each (C1 C2 C2 C1, then C2 C1 C1 C2 in the row
# mirrored about the centre), which puts every group's centroid at the array's centre, inside
# a ring of dummy units with both plates on vss. Top plates (the summing nodes) meet on metal4
# straps in the gaps between rows; bottom plates drop to metal2 tracks under their row, which
# leave the array under the dummy columns on metal1 verticals.
set array(pitch_x) 10.8
set array(pitch_y) 9.76
set array(y0) 16.5
set array(rows) {
    {}
    {b1p b2p b2p b1p}
    {b1n b2n b2n b1n}
    {b2n b1n b1n b2n}
    {b2p b1p b1p b2p}
    {}
}

proc unit_x {col} {return [expr {($col - 2.5) * $::array(pitch_x)}]}
proc unit_y {row} {return [expr {$::array(y0) + $row * $::array(pitch_y)}]}

proc capacitor_array {} {
    set cell [device cap_mim_m3_1 w 7.76 l 7.76]
    for {set row 0} {$row < 6} {incr row} {
        set y [unit_y $row]
        for {set col 0} {$col < 6} {incr col} {
            set x [unit_x $col]
            place cap_${row}_$col $cell $x $y
            set net [lindex $::array(rows) $row [expr {$col - 1}]]
            if {$row == 0 || $row == 5 || $col == 0 || $col == 5} {
                # Dummy: top plate tied to the bottom plate's strap, plates joined around the ring
                # by full-length bridges, which keep the MIM's spacing to other metal3
                R m4 vss [expr {$x + 2.8}] [expr {$y - 1.0}] [expr {$x + 4.5}] [expr {$y + 1.0}]
                if {$col == 0 || $col == 5} {
                    set edge [expr {$col == 0 ? -33.5 : 33.5}]
                    R m3 vss $edge [expr {$y - 4.08}] [expr {$x + ($col == 0 ? -4.71 : 4.71)}] [expr {$y + 4.08}]
                }
                if {$col < 5 && ($row == 0 || $row == 5)} {R m3 vss [expr {$x + 4.7}] [expr {$y - 4.08}] [expr {$x + 6.1}] [expr {$y + 4.08}]}
                if {$row < 5 && ($col == 0 || $col == 5)} {R m3 vss [expr {$x - 4.81}] [expr {$y + 4.0}] [expr {$x + 4.81}] [expr {$y + 5.76}]}
                lappend ::shapes [list m3 vss [g [expr {$x - 4.81}]] [g [expr {$y - 4.08}]] [g [expr {$x + 4.81}]] [g [expr {$y + 4.08}]]]
                continue
            }
            lappend ::shapes [list m3 $net [g [expr {$x - 4.81}]] [g [expr {$y - 4.08}]] [g [expr {$x + 4.81}]] [g [expr {$y + 4.08}]]]
            set channel row$row
            # Via2 may not lie under the MIM, so it sits between the MIM and the strap's via3
            via 2 [expr {$x + 3.6}] $::track($channel,$net) $net
            reach $channel $net [expr {$x + 3.6}]
            # Top plate to the strap in the nearer gap
            set sum [expr {[string index $net end] eq "p" ? "sump" : "sumn"}]
            set gap [expr {$row == 1 || $row == 3 ? $y - $::array(pitch_y) / 2.0 : $y + $::array(pitch_y) / 2.0}]
            R m4 $sum [expr {$x - 2.0}] [expr {$y + ($gap < $y ? -3.6 : 3.6)}] [expr {$x + 0.5}] $gap
            lappend ::shapes [list m4 $sum [g [expr {$x - 4.415}]] [g [expr {$y - 3.685}]] [g [expr {$x + 2.955}]] [g [expr {$y + 3.685}]]]
            lappend ::shapes [list m4 $net [g [expr {$x + 4.31}]] [g [expr {$y - 4.02}]] [g [expr {$x + 4.79}]] [g [expr {$y + 4.02}]]]
        }
    }
}

# Bottom-plate tracks, two under each row
foreach row {1 2 3 4} {
    set y [unit_y $row]
    set side [string index [lindex $array(rows) $row 0] end]
    tracks row$row [expr {$y - 2.0}] [list b1$side - - - - - - b2$side]
}

proc array_wiring {} {
    set strap [expr {$::array(pitch_y) / 2.0}]
    set y1 [expr {[unit_y 0] + $strap}]
    set y23 [expr {[unit_y 2] + $strap}]
    set y45 [expr {[unit_y 4] + $strap}]
    set top $::corridor

    # Bottom-plate verticals under the dummy columns
    foreach {net x rows} {b1p -29 {1 4} b2p -25 {1 4} b1n 29 {2 3} b2n 25 {2 3}} {
        set side sw[string index $net end]
        set ys [list $::track($side,$net)]
        foreach row $rows {
            tap row$row $net $x
            lappend ys $::track(row$row,$net)
        }
        V m1 $net $x [expr {[lindex [lsort -real $ys] 0] - 0.13}] [expr {[lindex [lsort -real $ys] end] + 0.13}] 0.26
    }

    # Summing-node straps and trunks, with vss on metal4 beside and the dummies' metal3 spine under
    H m4 sump $y1 -33.8 [expr {[unit_x 4] + 0.5}] 0.6
    H m4 sump $y45 -33.8 [expr {[unit_x 4] + 0.5}] 0.6
    H m4 sumn $y23 [expr {[unit_x 1] - 2.0}] 33.8 0.6
    V m4 sump -33.5 [expr {$y1 - 0.3}] [expr {$top + 0.3}] 0.6
    V m4 sumn 33.5 [expr {$::track(swn,sumn) - 0.3}] [expr {$top + 0.3}] 0.6
    foreach s {-1 1} {
        V m4 vss [expr {$s * 34.7}] 22.8 [expr {$top + 1.6}] 0.6
        V m3 vss [expr {$s * 33.5}] 12.2 [expr {$top + 1.6}] 1.0
    }
    R m3 vss -34.0 [expr {$top + 0.1}] 34.0 [expr {$top + 1.6}]

    # Dummies to the blocks' vss rails
    foreach s {-1 1} {
        H m1 vss 12.4 [expr {$s * 35.4}] [expr {$s * 34.6}] 0.5
        stack [expr {$s * 34.8}] 12.4 1 3 vss
        R m3 vss [expr {$s * 35.0}] 12.2 [expr {$s * 33.9}] 12.9
    }
}

# ============================================================================
# OP-AMP
# Rows from the corridor up: input pair, NMOS mirror row, NMOS cascodes with the second stage
# and the common-mode pair, PMOS cascodes, PMOS fold sources, PMOS second-stage loads. Each row
# pair shares a channel of tracks; risers join a net's tracks across rows.
proc opamp {} {
    tracks pair 73.0 {sump}
    tracks ab 79.4 {f1n f1p tail vss s1p s1n vbf vbpc vbp ibias ctail}
    tracks bc 88.9 {vcm ibias vbnc o1p o1n cms}
    tracks cd 98.4 {vss s1p s1n outp outn ctail vbnc vbnm o1p o1n cref vcmfb f1p f1n xf vbf xc xr vbpm vbpc}
    tracks de 116.4 {vbpc vbf vcmfb cref}
    tracks ef 124.8 {xf f1p f1n xc xr vdd vbp outp outn vbnc}
    tracks top 135.8 {vbp}

    # INPUT PAIR
    # Cross-coupled halves (n p p n) with shorted dummies on the tail at both ends
    fet inpair nfet_01v8_lvt 5 0.5 -3.95 73.875 down {tail tail f1n tail f1p tail f1p tail f1n tail tail} \
        {tail sump sump sumn sumn sumn sumn sump sump tail}
    tie inpair first
    tie inpair last
    sd inpair ab
    gates inpair pair
    foreach x {-5.0 5.0} {
        tapcol p $x 73.875 78.875
        column vss $x 76.4 ab
    }

    # Gates down to the corridor on metal4
    set sump [gate_x inpair 1]
    stack $sump 73.0 2 4 sump
    V m4 sump $sump 70.2 73.2 0.6
    stack 0 73.6 1 4 sumn
    V m4 sumn 0 70.2 73.8 0.6
    H m4 sump $::corridor -33.8 [expr {$sump + 0.3}] 0.6
    H m4 sumn $::corridor -0.3 33.8 0.6
    foreach {x1 x2} [list -34.7 [expr {$sump - 0.8}] [expr {$sump + 0.8}] -0.8 0.8 34.7] {
        H m4 vss 71.6 $x1 $x2 0.6
        via 3 [expr {($x1 + $x2) / 2.0}] 71.6 vss
    }

    # MIRROR ROW
    # 2/1 units on ibias: bias branches, tail, fold sinks and common-mode tail
    fet mirror1 nfet_01v8 2 1 -20.95 88.0 up {vbf vss s1p vss s1p vss s1p} [lrepeat 6 ibias]
    fet mirror2 nfet_01v8 2 1 -11.61 88.0 up \
        {vbpc vss ibias vss tail vss tail vss tail vss tail vss tail vss ctail vss ctail vss vbp} [lrepeat 18 ibias]
    fet mirror3 nfet_01v8 2 1 13.21 88.0 up {s1n vss s1n vss s1n vss vss} {ibias ibias ibias ibias ibias vss}
    tie mirror3 last
    foreach name {mirror1 mirror2 mirror3} {
        sd $name ab
        gates $name bc
    }
    foreach x {-12.41 12.41} {
        tapcol p $x 86.0 88.0
        column vss $x 87.0 ab
    }

    # NMOS CASCODES, SECOND STAGE, COMMON-MODE PAIR
    fet casc1 nfet_01v8 2 0.5 -14.0 92.875 down {o1p s1p o1p s1p o1p s1p} [lrepeat 5 vbnc]
    fet second1 nfet_01v8 5 0.35 -8.4 92.875 down {vss outp vss outp vss} [lrepeat 4 o1p]
    fet cmpair nfet_01v8_lvt 1 0.5 -4.2 92.875 down {cref cref ctail vcmfb ctail cref cref} \
        {cref vcm cms cms vcm cref}
    tie cmpair first
    tie cmpair last
    fet replica nfet_01v8 2 0.5 1.8 92.875 down {vbnc vbnm} vbnc
    fet second2 nfet_01v8 5 0.35 5.84 92.875 down {vss outn vss outn vss} [lrepeat 4 o1n]
    fet casc2 nfet_01v8 2 0.5 10.05 92.875 down {s1n o1n s1n o1n s1n o1n} [lrepeat 5 vbnc]
    foreach name {casc1 second1 cmpair replica second2 casc2} {
        sd $name cd
        gates $name bc
    }

    # The sense node runs to both sides on metal4 between an outp and an outn line. Every fF it
    # has to quiet nets lowers the sense gain at high frequency and adds to the common-mode
    # overshoot, while an equal pair of fF to the outputs only adds to the sense capacitors.
    set y [track bc cms]
    stack [gate_x cmpair 2] $y 2 4 cms
    H m4 cms $y -35.9 35.9 0.3
    foreach {net x dy} {outp -24.0 0.65 outn 24.0 -0.65} {
        H m4 $net [expr {$y + $dy}] -35.0 35.0 0.3
        V m3 $net $x [expr {$y + $dy}] [track cd $net]
        via 3 $x [expr {$y + $dy}] $net
    }
    foreach x {-9.2 9.2} {
        tapcol p $x 92.875 97.875
        column vss $x 95.4 cd
    }

    # PMOS CASCODES
    fet fold1 pfet_01v8_lvt 5 0.5 -14.0 115.4 up {o1p f1p o1p f1p o1p f1p} [lrepeat 5 vbpc]
    fet foldgate pfet_01v8_lvt 5 0.5 -7.6 115.4 up {xf vbf} vbpc
    fet cmrefc pfet_01v8_lvt 5 0.5 -4.99 115.4 up {xr cref xr} {vbpc vbpc}
    fet cmfbc pfet_01v8_lvt 5 0.5 -2.62 115.4 up {xc vcmfb xc} {vbpc vbpc}
    fet cascgate pfet_01v8_lvt 5 0.5 1.8 115.4 up {vbpm vbpc} vbpc
    fet fold2 pfet_01v8_lvt 5 0.5 10.05 115.4 up {f1n o1n f1n o1n f1n o1n} [lrepeat 5 vbpc]
    foreach name {fold1 foldgate cmrefc cmfbc cascgate fold2} {
        sd $name cd
        gates $name de
    }
    foreach x {-8.8 8.8} {
        tapcol n $x 110.4 115.4
        stack $x 112.9 1 3 vdd
        riser vdd $x 112.9 [track ef vdd] ef
    }

    # PMOS FOLD SOURCES
    fet loadcm1 pfet_01v8 5 0.5 -14.37 119.22 down {vdd f1p vdd f1p vdd f1p vdd xc vdd} [lrepeat 8 vcmfb]
    fet loadf pfet_01v8 4 1 -6.45 119.22 down {xf vdd f1p vdd f1p vdd f1n vdd f1n vdd vdd} \
        {vbf vbf vbf vbf vbf vbf vbf vbf vbf vdd}
    tie loadf last
    fet loadcm2 pfet_01v8 5 0.5 8.05 119.22 down {vdd xr vdd f1n vdd f1n vdd f1n vdd} \
        {cref cref vcmfb vcmfb vcmfb vcmfb vcmfb vcmfb}
    foreach name {loadcm1 loadf loadcm2} {
        sd $name ef
        gates $name de
    }
    foreach x {-7.2 7.2} {
        tapcol n $x 119.22 123.22
        column vdd $x 121.2 ef
    }

    # SECOND-STAGE LOADS
    set cols {vbnc vdd}
    foreach net {outp outn} {
        for {set i 0} {$i < 10} {incr i} {lappend cols $net vdd}
    }
    fet loads pfet_01v8_lvt 4 1 -27.09 134.8 up [lappend cols vbp] [lrepeat 42 vbp]
    sd loads ef
    gates loads top
    ntap -27.3 27.3 136.8
    foreach x {-26.0 26.0} {
        stack $x 136.8 1 3 vdd
        riser vdd $x [track ef vdd] 136.8 ef
    }
    R nwell "" -29.0 109.0 29.0 137.4

    # RISERS
    foreach {net x channels} {
        outp -24.0 {cd ef}   vbf -22.0 {ab cd de}   vbnc -17.6 {bc cd ef}   vbpc -16.8 {ab cd de}
        f1p -16.0 {ab cd ef} s1p -15.2 {ab cd}      ibias -10.4 {ab bc}     o1p -9.6 {bc cd}
        xf -7.0 {cd ef}      xr -4.2 {cd ef}        xc -3.4 {cd ef}         vcmfb -1.83 {cd de}
        ctail 4.0 {ab cd}    cref 6.0 {cd de}       o1n 9.6 {bc cd}         s1n 15.2 {ab cd}
        f1n 16.0 {ab cd ef}  vbp 22.0 {ab ef top}   outn 24.0 {cd ef}       vss -19.0 {ab cd}
        vss 19.0 {ab cd}
    } {
        set ys [lmap channel $channels {track $channel $net}]
        riser $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $channels
    }
}

# ============================================================================
# COMPENSATION AND COMMON-MODE SENSE
# Beside the op-amp on each side: the Miller MIM with its zero resistor, the sense MIM, and a
# bank of high-resistance poly legs in series (sense resistor, and the cascode-gate resistor of
# that side). Leg ends are strapped on metal1.
proc legs {name l xs yc nets} {
    set cell [device res_high_po_0p35 l $l]
    set top [expr {$yc + $l / 2.0 + 1.0}]
    set bottom [expr {$yc - $l / 2.0 - 1.0}]
    set i 0
    foreach x $xs {
        place $name$i $cell $x $yc
        incr i
    }
    # Alternate straps: the first leg's top is the chain's start
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set y [expr {$i % 2 ? $bottom : $top}]
        H m1 $name$i $y [lindex $xs [expr {$i - 1}]] [lindex $xs $i] 0.3
    }
    lassign $nets first last
    lappend ::shapes [list m1 $first {*}[leg_end [lindex $xs 0] $top]]
    set end [expr {[llength $xs] % 2 ? $bottom : $top}]
    lappend ::shapes [list m1 $last {*}[leg_end [lindex $xs end] $end]]
}

proc leg_end {x y} {
    set x [X $x]
    return [list [g [expr {$x - 0.125}]] [g [expr {$y - 1.0}]] [g [expr {$x + 0.125}]] [g [expr {$y + 1.0}]]]
}

proc compensation {side} {
    set ::mirror [expr {$side eq "n"}]
    set map [expr {$side eq "p" ? {} : {outp outn o1p o1n zp zn}}]
    lassign [string map $map {outp o1p zp}] out o1 z

    # Miller capacitor: bottom plate from the EF output track, top plate down to its zero resistor
    place cc$side [device cap_mim_m3_1 w 25.35 l 25.35] -46.0 124.0
    reach ef $out -33.4
    via 2 -33.4 [track ef $out] $out
    place rz$side [device res_high_po_0p69 l 3.55] -48.0 106.0
    tap cd $o1 -48.0
    stack -48.0 108.6 1 4 $z
    V m4 $z -48.0 108.3 111.8 0.6

    # Sense capacitor: top plate to the Miller capacitor's bottom-plate strap, bottom-plate strap on
    # the sense line, and an output plate under it in place of the substrate
    place cs$side [device cap_mim_m3_1 w 6.92 l 6.92] -40.0 93.5
    V m4 $out -40.0 96.7 98.3 0.6
    H m4 $out 98.0 -40.3 -32.35 0.6
    V m4 $out -32.65 97.6 111.4 0.6
    R m2 $out -44.6 89.6 -32.3 98.2
    stack -32.65 97.9 2 4 $out

    # Sense resistor beside the op-amp, outp at its outer leg's top and cms at the inner leg's top
    legs rs$side 25 {-35.0 -33.8 -32.6 -31.4 -30.2 -29.0} 86.5 [list $out cms]
    tap cd $out -35.0
    stack -29.0 99.2 1 3 cms
    V m3 cms -29.0 [track bc cms] 99.2
    via 3 -29.0 [track bc cms] cms

    if {$side eq "p"} {
        # Cascode-gate resistor from vdd to vbpm
        legs rpc 26.333 {-58.6 -59.8 -61.0} 95.0 {vbpm vdd}
        tap cd vbpm -58.6
        H m1 vdd 80.2 -61.0 -65.6 0.3
        stack -65.6 80.2 1 3 vdd
    } else {
        # Replica source resistor from vbnm to vss
        legs rnc 24.5 {-58.6 -59.8} 89.5 {vbnm vss}
        tap cd vbnm -58.6
        V m1 vss -59.8 [track ab vss] 102.5 0.25
        tap ab vss -59.8
    }
    set ::mirror 0
}

# ============================================================================
# SUPPLIES AND PORTS
proc supplies {} {
    foreach s {-1 1} {
        riser vdd [expr {$s * 65.6}] 28.4 [track ef vdd] ef
        riser vss [expr {$s * 66.4}] 12.4 [track ab vss] ab
    }
    riser vcm -63.2 [track swp vcm] [track bc vcm] bc
}

proc ports {} {
    foreach net {fbp fbn rst rstb smp smpb amp ampb c1z c1zb c2z c2zb vcm vrefp vrefn c1rb dpb dn c1r dp dnb} {
        set x [lindex $::span(bus,$net) 0]
        H m2 $net [track bus $net] [expr {$x - 1.0}] $x
        set ::port($net) [list m2 [expr {$x - 0.6}] [track bus $net]]
    }
    set ::port(outp) [list m2 -30.0 [track ef outp]]
    set ::port(outn) [list m2 30.0 [track ef outn]]
    set ::port(ibias) [list m2 [expr {[lindex $::span(bc,ibias) 0] + 0.3}] [track bc ibias]]
    set ::port(vdd) [list m3 -65.6 50.0]
    set ::port(vss) [list m3 -66.4 50.0]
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
    set corridor 70.5
    switches p
    switches n
    capacitor_array
    opamp
    compensation p
    compensation n
    array_wiring
    supplies
    lay_tracks
    ports
    check_shorts
    file mkdir build/layout
    gds write build/layout/madra_mdac.gds
} problem]} {
    puts stderr "madra_mdac: $problem"
    exit 1
}
quit -noprompt
