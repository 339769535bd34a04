# Interdigitated mirror generator

source [file join [file dirname [info script]] draw.tcl]

# Give the default mirror
# Each letter of the pattern is one finger of the device that nets names for that letter. The end dummies
# share the end strip and tie to its net, or with dummy_net a net name they stand on their own diffusion
# with every terminal on that net, so that they load no signal.
proc balind::mirror_defaults {} {
    return {
        name mirror kind n w 2.0 l 0.13 pattern AABBBBAA dummies 1 dummy_net share
        nets {A {d da g g s s} B {d db g g s s}} wbus 0.30
    }
}

# Check the parameters
proc balind::mirror_check {given} {
    set p [balind::params mirror [balind::mirror_defaults] $given {w l dummies wbus}]
    dict with p {}

    # Check the device size
    if {$kind ni {n p}} { error "balind::mirror: kind must be n or p, got '$kind'" }
    balind::on_grid mirror l $l
    balind::on_grid mirror w $w
    balind::at_least mirror l $l Gat.a " (gate length)"
    balind::at_least mirror w $w Act.a " (active width)"
    if {![string is integer -strict $dummies] || $dummies < 0 || $dummies > 4} {
        error "balind::mirror: dummies must be a whole number from 0 to 4, got '$dummies'"
    }

    # Check the pattern against the devices
    if {![regexp {^[A-Z]+$} $pattern]} {
        error "balind::mirror: pattern '$pattern' must be one or more capital letters, one a finger"
    }
    if {[string first D $pattern] >= 0} {
        error "balind::mirror: pattern '$pattern' holds D, the dummies' letter; name the device otherwise"
    }
    if {[llength $nets] % 2 != 0} { error "balind::mirror: nets must be a dict of letter {d g s}, got '$nets'" }
    foreach letter [lsort -unique [split $pattern ""]] {
        if {![dict exists $nets $letter]} { error "balind::mirror: letter $letter of pattern '$pattern' has no device in nets" }
    }
    dict for {letter dev} $nets {
        if {[string first $letter $pattern] < 0} { error "balind::mirror: device $letter has no finger in pattern '$pattern'" }
        if {[llength $dev] % 2 != 0} { error "balind::mirror: nets of device $letter must be {d NET g NET s NET}, got '$dev'" }
        foreach k {d g s} {
            if {![dict exists $dev $k] || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $dev $k]]} {
                error "balind::mirror: device $letter has no net name for '$k'"
            }
        }
    }

    if {$dummy_net ne "share" && ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $dummy_net]} {
        error "balind::mirror: dummy_net must be share or a net name, got '$dummy_net'"
    }

    # Check the bus width and the name
    balind::bus_and_name mirror $wbus $name
    return $p
}

# Give the nets on the left and right of a finger
# Orientation 0 has the source on the left and 1 the drain.
proc balind::mirror_sides {p letter o} {
    set dev [dict get $p nets $letter]
    set s [dict get $dev s]
    set d [dict get $dev d]
    return [expr {$o == 0 ? [list $s $d] : [list $d $s]}]
}

# Turn the fingers so that the fewest diffusion breaks remain
# A break costs 1 and a drain at a row end 0.4, so a row breaks only where it must, and its end dummies tie
# to a source where they can.
# An even palindrome is solved on its left half and mirrored, which keeps the row symmetric.
proc balind::mirror_orient {p} {
    set letters [split [dict get $p pattern] ""]
    set n [llength $letters]
    set half [expr {$n % 2 == 0 && [join [lreverse $letters] ""] eq [dict get $p pattern] && $n > 1}]
    set m [expr {$half ? $n / 2 : $n}]
    set share [expr {[dict get $p dummy_net] eq "share"}]

    # Run the dynamic programme over the first m fingers
    set cost {}
    set from {}
    for {set i 0} {$i < $m} {incr i} {
        set c {}
        set f {}
        foreach o {0 1} {
            lassign [balind::mirror_sides $p [lindex $letters $i] $o] left right
            set dev [dict get $p nets [lindex $letters $i]]
            if {$i == 0} {
                lappend c [expr {$left eq [dict get $dev d] && $share ? 0.4 : 0}]
                lappend f -1
                continue
            }
            set best ""
            foreach q {0 1} {
                set prev [lindex [balind::mirror_sides $p [lindex $letters [expr {$i - 1}]] $q] 1]
                set x [expr {[lindex $cost end $q] + ($prev ne $left)}]
                if {$best eq "" || $x < $best} { set best $x; set arg $q }
            }
            lappend c $best
            lappend f $arg
        }
        lappend cost $c
        lappend from $f
    }

    # Add the right end's cost unless the row is mirrored
    set last [lindex $cost end]
    if {!$half} {
        set dev [dict get $p nets [lindex $letters end]]
        foreach o {0 1} {
            set right [lindex [balind::mirror_sides $p [lindex $letters end] $o] 1]
            lset last $o [expr {[lindex $last $o] + ($right eq [dict get $dev d] && $share ? 0.4 : 0)}]
        }
    }
    set o [expr {[lindex $last 1] < [lindex $last 0] ? 1 : 0}]

    # Trace the choice back and mirror it
    set orient [list $o]
    for {set i [expr {$m - 1}]} {$i > 0} {incr i -1} {
        set o [lindex $from $i $o]
        set orient [linsert $orient 0 $o]
    }
    if {$half} {
        set orient [concat $orient [lmap o [lreverse $orient] {expr {1 - $o}}]]
    }
    return $orient
}

# Lay out the row along x
# The result holds the diffusion islands, the fingers {x letter} and the strips {x net}.
# A dummy is letter D and ties to the net of the strip beside it.
proc balind::mirror_row_x {p} {
    set l [dict get $p l]
    set gc [balind::mirror_gate_space $p]
    set letters [split [dict get $p pattern] ""]
    set orient [balind::mirror_orient $p]
    set d [dict get $p dummies]

    # List the tokens {strip net}, {gate letter} and {break}
    # Put dummies with a net of their own on an island of their own
    set tok {}
    set first [lindex [balind::mirror_sides $p [lindex $letters 0] [lindex $orient 0]] 0]
    set dnet [dict get $p dummy_net]
    set own [expr {$dnet ne "share" && $d > 0}]
    if {$own} { set first $dnet }
    for {set i 0} {$i < $d} {incr i} { lappend tok [list strip $first] [list gate D] }
    set prev ""
    if {$own} { lappend tok [list strip $dnet]; set prev $dnet }
    foreach letter $letters o $orient {
        lassign [balind::mirror_sides $p $letter $o] left right
        if {$prev ne "" && $prev ne $left} { lappend tok [list break] }
        if {$prev ne $left} { lappend tok [list strip $left] }
        lappend tok [list gate $letter] [list strip $right]
        set prev $right
    }
    if {$own && $prev ne $dnet} { lappend tok [list break] [list strip $dnet]; set prev $dnet }
    for {set i 0} {$i < $d} {incr i} { lappend tok [list gate D] [list strip $prev] }

    return [balind::place_row $tok $l $gc]
}

# Give the space from a gate to its contact strip
# A finger narrower than a contacted strip gets wider diffusion at its strips (a dogbone), which must
# stand Gat.d from the gate, so its contacts move out.
proc balind::mirror_gate_space {p} {
    if {[balind::mirror_dogbone $p]} {
        return [expr {max([balind::rule Cnt.f], [balind::rule Gat.d] + [balind::rule Cnt.c])}]
    }
    return [balind::rule Cnt.f]
}

# Tell whether the strips need a dogbone
proc balind::mirror_dogbone {p} {
    return [expr {[dict get $p w] < [balind::rule Cnt.a] + 2 * [balind::rule Cnt.c] - 1e-9}]
}

# Plan the mirror
# The plan holds shapes, labels, fingers {xc yc letter}, strips and the bounding box, and it paints nothing.
proc balind::mirror_plan {given} {
    set p [balind::mirror_check $given]
    set kind [dict get $p kind]
    set w [dict get $p w]
    set l [dict get $p l]
    set wbus [dict get $p wbus]
    set cA [balind::rule Cnt.a]
    set pbus [expr {$wbus + [balind::rule M2.b]}]
    set padh [expr {[balind::rule V1.a] + 2 * [balind::rule V1.c1]}]
    set rp [balind::mirror_row_x $p]
    set len [dict get $rp length]
    set strips [dict get $rp strips]
    set fl [dict get $rp fingers]
    set nets [dict get $p nets]

    # Size the strips
    # A dogbone strip is a contacted square of diffusion centred on the narrow finger.
    set dog [balind::mirror_dogbone $p]
    set wmin [expr {$cA + 2 * [balind::rule Cnt.c]}]
    set hs [expr {$dog ? $wmin : $w}]

    # Measure out from the row's strips
    # The row's diffusion spans ya to yb. The gate bar, its contact and the gate buses lie above it,
    # and the dummy strap and the source and drain buses below it.
    set ya 0.0
    set yb $hs
    set yc [expr {$hs / 2.0}]
    set cy0 [expr {$yc - $w / 2.0}]
    set cy1 [expr {$yc + $w / 2.0}]
    set bar0 [expr {$yb + [balind::rule Gat.c]}]
    set bar1 [expr {$bar0 + $cA + 2 * [balind::rule Cnt.d]}]
    set pc0 [expr {$bar0 + [balind::rule Cnt.d]}]
    set g1 [expr {$pc0 + $cA + [balind::rule M1.b] + $padh / 2.0}]
    set dstrap0 [expr {$ya - [balind::rule Cnt.e]}]
    set dstrap1 [expr {$dstrap0 - $cA}]
    set s1 [expr {$dstrap1 - [balind::rule M1.b] - $padh / 2.0}]

    # Order the buses
    # The source and drain nets lie below in the order of their first strip, and the gate nets above.
    set sdnets {}
    foreach s $strips { if {[lindex $s 1] ni $sdnets} { lappend sdnets [lindex $s 1] } }
    set gnets {}
    foreach letter [split [dict get $p pattern] ""] {
        set g [dict get $nets $letter g]
        if {$g ni $gnets} { lappend gnets $g }
    }
    set bus {}
    set i 0
    foreach n $sdnets { dict lappend bus $n [expr {$s1 - $i * $pbus}]; incr i }
    set i 0
    foreach n $gnets { dict lappend bus $n [expr {$g1 + $i * $pbus}]; incr i }

    # Pick the nets whose buses lie on both sides
    set vert {}
    dict for {n ys} $bus { if {[llength $ys] > 1} { lappend vert $n } }
    set wv [balind::line_width 2]
    set pv [expr {$wv + [balind::rule M3.b]}]
    set nv [llength $vert]
    set xl [expr {$nv > 0 ? -$nv * $pv - $wv / 2.0 : -$pv}]
    set xr [expr {$nv > 0 ? $len + $nv * $pv + $wv / 2.0 : $len + $pv}]

    # Draw the diffusion
    # A dogbone island is the narrow channel plus a contacted square at each strip.
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set dc [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set shapes {}
    foreach is [dict get $rp islands] {
        lassign $is x0 x1
        lappend shapes [balind::rect $diff $x0 $cy0 $x1 $cy1]
    }
    if {$dog} {
        foreach s $strips {
            set xc [lindex $s 0]
            set h [expr {$wmin / 2.0}]
            lappend shapes [balind::rect $diff [expr {$xc - $h}] $ya [expr {$xc + $h}] $yb]
        }
    }

    # Draw the fingers
    # A finger runs from its endcap below the row to the far edge of its gate bar. A dummy stops at its
    # endcap above the row and is contacted below it.
    set fingers {}
    foreach f $fl {
        lassign $f xg letter
        set ytop [expr {$letter eq "D" ? $cy1 + [balind::rule Gat.c] : $bar1}]
        set ybot [expr {$cy0 - [balind::rule Gat.c]}]
        lappend shapes [balind::rect poly $xg $ybot [expr {$xg + $l}] $ytop]
        lappend fingers [list [balind::snap [expr {$xg + $l / 2.0}]] [balind::snap $yc] $letter]
    }

    # Join each run of fingers on one gate net with a contacted bar
    set runs {}
    foreach f $fl {
        lassign $f xg letter
        if {$letter eq "D"} { set prevg ""; continue }
        set g [dict get $nets $letter g]
        if {[llength $runs] > 0 && $prevg eq $g} {
            lset runs end 1 [expr {$xg + $l}]
        } else {
            lappend runs [list $xg [expr {$xg + $l}] $g]
        }
        set prevg $g
    }
    set hp [expr {([balind::rule V1.a] + 2 * [balind::rule V1.c]) / 2.0}]
    foreach r $runs {
        lassign $r gx0 gx1 g

        # Widen a bar too short for its contact
        set wbar [expr {$cA + 2 * [balind::rule Cnt.d]}]
        if {$gx1 - $gx0 < $wbar} {
            set xm [expr {($gx0 + $gx1) / 2.0}]
            set gx0 [expr {$xm - $wbar / 2.0}]
            set gx1 [expr {$xm + $wbar / 2.0}]
        }
        lappend shapes [balind::rect poly $gx0 $bar0 $gx1 $bar1]
        set cx0 [expr {$gx0 + [balind::rule Cnt.d]}]
        set cx1 [expr {$gx1 - [balind::rule Cnt.d]}]
        lappend shapes [balind::rect pc $cx0 $pc0 $cx1 [expr {$pc0 + $cA}]]
        lappend shapes [balind::rect metal1 [expr {$cx0 - [balind::rule M1.c1]}] $pc0 \
            [expr {$cx1 + [balind::rule M1.c1]}] [expr {$pc0 + $cA}]]

        # Run a stub from the bar's middle to its gate bus
        set xm [balind::snap [expr {($gx0 + $gx1) / 2.0}]]
        set yv [lindex [dict get $bus $g] end]
        lappend shapes [balind::rect metal1 [expr {$xm - [balind::rule M1.a] / 2.0}] $pc0 \
            [expr {$xm + [balind::rule M1.a] / 2.0}] $yv]
        lappend shapes {*}[balind::via 1 $xm $yv]
    }

    # Run each contact strip to its bus
    # A strip outside the dummies runs only to the dummy strap.
    set d [dict get $p dummies]
    set ns [llength $strips]
    for {set i 0} {$i < $ns} {incr i} {
        lassign [lindex $strips $i] xc net
        set c0 [expr {$ya + [balind::rule Cnt.c]}]
        set c1 [expr {$yb - [balind::rule Cnt.c]}]
        lappend shapes [balind::rect $dc [expr {$xc - $cA / 2.0}] $c0 [expr {$xc + $cA / 2.0}] $c1]
        set ytop [expr {$yb - [balind::rule Cnt.c] + [balind::rule M1.c1]}]
        if {$i < $d || $i >= $ns - $d} {
            set yend $dstrap1
        } else {
            set yend [lindex [dict get $bus $net] 0]
            lappend shapes {*}[balind::via 1 $xc $yend]
        }
        lappend shapes [balind::rect metal1 [expr {$xc - [balind::rule M1.a] / 2.0}] $yend \
            [expr {$xc + [balind::rule M1.a] / 2.0}] $ytop]
    }

    # Tie the dummies to the strip beside them
    # Each dummy gate is contacted below the row, and a metal1 strap runs from the end strip to the
    # first strip inside the dummies.
    if {$d > 0} {
        foreach side {left right} {
            set ds [expr {$side eq "left" ? [lrange $fl 0 [expr {$d - 1}]] : [lrange $fl end-[expr {$d - 1}] end]}]
            set ss [expr {$side eq "left" ? [lrange $strips 0 $d] : [lrange $strips end-$d end]}]
            foreach f $ds {
                set gc [expr {[lindex $f 0] + $l / 2.0}]
                set hq [expr {max($cA / 2.0 + [balind::rule Cnt.d], $l / 2.0)}]
                lappend shapes [balind::rect poly [expr {$gc - $hq}] [expr {$dstrap1 - [balind::rule Cnt.d]}] \
                    [expr {$gc + $hq}] [expr {$dstrap0 + [balind::rule Cnt.d]}]]
                lappend shapes [balind::rect poly [expr {$gc - $l / 2.0}] [expr {$dstrap0 + [balind::rule Cnt.d]}] \
                    [expr {$gc + $l / 2.0}] $cy0]
                lappend shapes [balind::rect pc [expr {$gc - $cA / 2.0}] $dstrap1 [expr {$gc + $cA / 2.0}] $dstrap0]
            }
            set sx0 [expr {[lindex $ss 0 0] - [balind::rule M1.a] / 2.0}]
            set sx1 [expr {[lindex $ss end 0] + [balind::rule M1.a] / 2.0}]
            lappend shapes [balind::rect metal1 $sx0 $dstrap1 $sx1 $dstrap0]
        }
    }

    # Cover the active of a p mirror with n-well
    if {$kind eq "p"} {
        lappend shapes [balind::rect nwell [expr {-[balind::rule NW.c]}] [expr {$ya - [balind::rule NW.c]}] \
            [expr {$len + [balind::rule NW.c]}] [expr {$yb + [balind::rule NW.c]}]]
    }
    set core $shapes

    # Draw the buses, their labels and the verticals
    lassign [balind::buses $bus $vert $xl $xr 0 $len $wbus] bshapes labels
    lappend shapes {*}$bshapes

    # Find the bounding box
    # The core is the row without its buses, for the varactor array, which draws its own.
    set bbox [balind::bbox $shapes]
    return [dict create shapes $shapes labels $labels fingers $fingers strips $strips bbox $bbox params $p \
        islands [dict get $rp islands] orient [balind::mirror_orient $p] core $core bus $bus length $len]
}

# Draw the mirror into a new Magic cell
# The whole plan is made first, so a bad parameter paints nothing.
proc balind::mirror {given} {
    set plan [balind::mirror_plan $given]
    return [balind::emit [dict get $plan params name] [dict get $plan shapes] [dict get $plan labels]]
}
