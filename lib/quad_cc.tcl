# Common-centroid quad generator

source [file join [file dirname [info script]] draw.tcl]

# Give the default quad
# The matched devices A and B are laid in groups of fingers, ABBA over BAAB, with dummies at both row ends.
# With cross 1 the gate of each device is tied to the drain of the other.
proc balind::quad_cc_defaults {} {
    return {
        name quad_cc kind n w 6.0 l 0.13 nf 8 rows {ABBA BAAB} dummies 1
        common_source 0 cross 0 nets {da da db db ga ga gb gb sa sa sb sb} wbus 0.30
    }
}

# Check the parameters
proc balind::quad_cc_check {given} {
    set p [balind::params quad_cc [balind::quad_cc_defaults] $given {w l nf dummies common_source cross wbus}]
    dict with p {}

    # Check the device sizes
    if {$kind ni {n p}} { error "balind::quad_cc: kind must be n or p, got '$kind'" }
    balind::on_grid quad_cc l $l
    balind::on_grid quad_cc w $w
    balind::at_least quad_cc l $l Gat.a " (gate length)"
    balind::at_least quad_cc l $l [expr {$kind eq "n" ? "Gat.a1" : "Gat.a2"}] " (gate length)"
    set wmin [expr {[balind::rule Cnt.a] + 2 * [balind::rule Cnt.c]}]
    if {$w < $wmin - 1e-9} {
        error "balind::quad_cc: w = $w is under Cnt.a + 2 Cnt.c ($wmin um): the finger cannot hold its contacts"
    }

    # Check the counts and flags
    if {![string is integer -strict $nf] || $nf < 1} { error "balind::quad_cc: nf must be a positive whole number, got '$nf'" }
    if {![string is integer -strict $dummies] || $dummies < 0 || $dummies > 4} {
        error "balind::quad_cc: dummies must be a whole number from 0 to 4, got '$dummies'"
    }
    foreach flag {common_source cross} {
        if {[dict get $p $flag] ni {0 1}} { error "balind::quad_cc: $flag must be 0 or 1, got '[dict get $p $flag]'" }
    }

    # Check the row patterns against nf
    if {[llength $rows] < 1 || [llength $rows] > 2} { error "balind::quad_cc: rows must hold one or two patterns, got '$rows'" }
    foreach r $rows {
        if {![regexp {^[AB]+$} $r]} { error "balind::quad_cc: row pattern '$r' may hold only the letters A and B" }
    }
    set all [join $rows ""]
    set na [regexp -all A $all]
    set nb [regexp -all B $all]
    if {$na == 0 || $na != $nb} { error "balind::quad_cc: rows '$rows' must hold A and B equally often" }
    if {$nf % $na != 0} {
        error "balind::quad_cc: nf = $nf must split into $na equal groups (rows '$rows')"
    }
    if {($nf / $na) % 2 != 0} {
        foreach r $rows {
            if {[string length $r] % 2 != 0} {
                error "balind::quad_cc: nf = $nf splits into groups of [expr {$nf / $na}] fingers, an odd number, so row '$r' needs pairs of groups to end on sources"
            }
        }
    }

    # Check the nets, buses and name
    if {[llength $nets] % 2 != 0} { error "balind::quad_cc: nets must be a dict, got '$nets'" }
    foreach k {da db ga gb sa sb} {
        if {![dict exists $nets $k] || [dict get $nets $k] eq ""} { error "balind::quad_cc: nets has no name for '$k'" }
    }
    balind::bus_and_name quad_cc $wbus $name
    return $p
}

# Name the bus that a drain, source or gate of a device reaches
proc balind::quad_role {p what dev} {
    if {$what eq "s" && [dict get $p common_source]} { return sa }
    return [string tolower $what][string tolower $dev]
}

# Lay out one row along x
# The result holds the diffusion islands, the gate fingers (A, B or dummy D)
# and the contact strips with their roles.
proc balind::quad_row_x {p pattern} {
    set l [dict get $p l]
    set all [join [dict get $p rows] ""]
    set k [expr {[dict get $p nf] / [regexp -all A $all]}]
    set groups [split $pattern ""]
    set d [dict get $p dummies]

    # List the tokens {strip role}, {gate dev group} and {break}
    # The dummies form group -1 at the left end and group -2 at the right end. A group of an even number
    # of fingers starts and ends on its source. With an odd number the groups turn in turn, source first
    # and then drain first, so each row still ends on a source. Neighbouring strips on one net are shared,
    # and the diffusion breaks between any others.
    set tok {}
    set srole_first [balind::quad_role $p s [lindex $groups 0]]
    for {set i 0} {$i < $d} {incr i} { lappend tok [list strip $srole_first] [list gate D -1] }
    set prev ""
    set gi 0
    foreach g $groups {
        set ends [list [balind::quad_role $p s $g] [balind::quad_role $p d $g]]
        set turn [expr {$k % 2 == 1 && $gi % 2 == 1}]
        set first [lindex $ends $turn]
        if {$prev ne "" && $prev ne $first} { lappend tok [list break] }
        if {$prev ne $first} { lappend tok [list strip $first] }
        for {set f 0} {$f < $k} {incr f} {
            lappend tok [list gate $g $gi]
            lappend tok [list strip [lindex $ends [expr {($f + 1 + $turn) % 2}]]]
        }
        set prev [lindex $tok end 1]
        incr gi
    }

    set srole_last $prev
    for {set i 0} {$i < $d} {incr i} { lappend tok [list gate D -2] [list strip $srole_last] }

    return [balind::place_row $tok $l [balind::rule Cnt.f]]
}

# List the source and drain buses outward from a row that meets A's first
proc balind::quad_sd_order {p} {
    return [expr {[dict get $p common_source] ? {da sa db} : {da sa sb db}}]
}

# Plan the whole quad
# The plan holds shapes, labels, fingers {xc yc dev row} and the bounding box, and it paints nothing.
proc balind::quad_cc_plan {given} {
    set p [balind::quad_cc_check $given]
    set kind [dict get $p kind]
    set w [dict get $p w]
    set l [dict get $p l]
    set wbus [dict get $p wbus]
    set cA [balind::rule Cnt.a]
    set pbus [expr {$wbus + [balind::rule M2.b]}]
    set padh [expr {[balind::rule V1.a] + 2 * [balind::rule V1.c1]}]

    # Measure out from the active edge
    # These are the gate bar, the first gate bus, the dummy contact and the first source or drain bus.
    set bar0 [balind::rule Gat.c]
    set bar1 [expr {$bar0 + $cA + 2 * [balind::rule Cnt.d]}]
    set pc0 [expr {$bar0 + [balind::rule Cnt.d]}]
    set g1 [expr {$pc0 + $cA + [balind::rule M1.b] + $padh / 2.0}]
    set dpc0 [expr {[balind::rule Cnt.e]}]
    set s1 [expr {$dpc0 + $cA + [balind::rule M1.b] + $padh / 2.0}]
    set sdorder [balind::quad_sd_order $p]
    set nsd [llength $sdorder]
    set rows [dict get $p rows]
    set nrow [llength $rows]

    # Stack the rows and buses from the bottom up
    # Two rows face each other across the gate buses. The top row meets A's buses first on both sides and
    # the bottom row meets B's first, which evens out the wiring when each row holds half of every device
    # (ABBA over BAAB). In one row A's buses lie nearer the row than B's.
    set sdext [expr {$s1 + ($nsd - 1) * $pbus + $wbus / 2.0}]
    set bus {}
    if {$nrow == 2} {
        set a1 $sdext
        set i 0
        foreach r [lreverse $sdorder] { dict lappend bus $r [expr {$a1 - $s1 - $i * $pbus}]; incr i }
        dict lappend bus gb [expr {$a1 + $w + $g1}]
        dict lappend bus ga [expr {$a1 + $w + $g1 + $pbus}]
        set a0 [expr {$a1 + $w + 2 * $g1 + $pbus}]
        set i 0
        foreach r $sdorder { dict lappend bus $r [expr {$a0 + $w + $s1 + $i * $pbus}]; incr i }
        set rowy [list [list $a0 -1] [list $a1 1]]
    } else {
        set a0 $sdext
        set i 0
        foreach r $sdorder { dict lappend bus $r [expr {$a0 - $s1 - $i * $pbus}]; incr i }
        dict lappend bus ga [expr {$a0 + $w + $g1}]
        dict lappend bus gb [expr {$a0 + $w + $g1 + $pbus}]
        set rowy [list [list $a0 1]]
    }

    # Pick the buses to join with metal3 verticals
    # A vertical joins the two rows' buses of a role and, in a cross-coupled quad, each drain
    # to the other gate.
    set vert {}
    if {$nrow == 2} { foreach r $sdorder { dict set vert $r [dict get $bus $r] } }
    if {[dict get $p cross]} {
        foreach {d g} {da gb db ga} {
            if {![dict exists $vert $d]} { dict set vert $d [dict get $bus $d] }
            dict lappend vert $d {*}[dict get $bus $g]
        }
    }

    # Centre the rows on the longest
    set plans {}
    set len 0.0
    foreach r $rows {
        set rp [balind::quad_row_x $p $r]
        lappend plans $rp
        set len [expr {max($len, [dict get $rp length])}]
    }

    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set dc [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set shapes {}
    set fingers {}
    set wv [balind::line_width 2]
    set pv [expr {$wv + [balind::rule M3.b]}]
    set nv [dict size $vert]
    set xl [expr {$nv > 0 ? -$nv * $pv - $wv / 2.0 : -$pv}]
    set xr [expr {$nv > 0 ? $len + $nv * $pv + $wv / 2.0 : $len + $pv}]
    foreach rp $plans ry $rowy ri [lrange {0 1} 0 [expr {$nrow - 1}]] {
        lassign $ry ya dir
        set dx [balind::snap [expr {($len - [dict get $rp length]) / 2.0}]]
        set yb [expr {$ya + $w}]

        # Find the gate and source/drain edges of the active
        set ge [expr {$dir > 0 ? $yb : $ya}]
        set se [expr {$dir > 0 ? $ya : $yb}]

        # Draw the diffusion islands
        foreach is [dict get $rp islands] {
            lassign $is x0 x1
            lappend shapes [balind::rect $diff [expr {$x0 + $dx}] $ya [expr {$x1 + $dx}] $yb]
        }
        set strips [dict get $rp strips]
        set fl [dict get $rp fingers]

        # Draw the fingers
        # A finger runs from its endcap on the source/drain side to the far edge of its gate bar.
        # A dummy has no bar and stops at the endcap on the gate side.
        foreach f $fl {
            lassign $f xg dev gi
            set xg [expr {$xg + $dx}]
            set yin [expr {$se - $dir * [balind::rule Gat.c]}]
            set yout [expr {$dev eq "D" ? $ge + $dir * [balind::rule Gat.c] : $ge + $dir * $bar1}]
            lappend shapes [balind::rect poly $xg [expr {min($yin, $yout)}] [expr {$xg + $l}] [expr {max($yin, $yout)}]]
            lappend fingers [list [balind::snap [expr {$xg + $l / 2.0}]] [balind::snap [expr {($ya + $yb) / 2.0}]] $dev $ri]
        }

        # Draw one contacted gate bar per group
        set groups {}
        foreach f $fl {
            lassign $f xg dev gi
            if {$dev eq "D"} continue
            dict lappend groups $gi [list [expr {$xg + $dx}] $dev]
        }
        dict for {gi gl} $groups {
            set gx0 [lindex $gl 0 0]
            set gx1 [expr {[lindex $gl end 0] + $l}]
            set dev [lindex $gl 0 1]
            set yb0 [expr {$ge + $dir * $bar0}]
            set yb1 [expr {$ge + $dir * $bar1}]
            lappend shapes [balind::rect poly $gx0 [expr {min($yb0, $yb1)}] $gx1 [expr {max($yb0, $yb1)}]]
            set yp0 [expr {$ge + $dir * $pc0}]
            set yp1 [expr {$yp0 + $dir * $cA}]
            set cx0 [expr {$gx0 + [balind::rule Cnt.d]}]
            set cx1 [expr {$gx1 - [balind::rule Cnt.d]}]
            lappend shapes [balind::rect pc $cx0 [expr {min($yp0, $yp1)}] $cx1 [expr {max($yp0, $yp1)}]]
            lappend shapes [balind::rect metal1 [expr {$cx0 - [balind::rule M1.c1]}] [expr {min($yp0, $yp1)}] \
                [expr {$cx1 + [balind::rule M1.c1]}] [expr {max($yp0, $yp1)}]]

            # Run a stub from the bar to the gate bus
            # The stub stands at the left end of the bar in the first row and at its right end in the second.
            # This keeps apart the stubs of the two rows that cross the gate buses.
            set hp [expr {([balind::rule V1.a] + 2 * [balind::rule V1.c]) / 2.0}]
            set xm [balind::snap [expr {$ri == 0 ? $gx0 + $hp : $gx1 - $hp}]]
            set yv [balind::quad_bus_y $bus g[string tolower $dev] [expr {$ge + $dir * $g1}] $dir]
            lappend shapes [balind::rect metal1 [expr {$xm - [balind::rule M1.a] / 2.0}] [expr {min($yp0, $yv)}] \
                [expr {$xm + [balind::rule M1.a] / 2.0}] [expr {max($yp0, $yv)}]]
            lappend shapes {*}[balind::via 1 $xm $yv]
        }

        # Run each contact strip to its bus
        # A strip between dummies only, or outside them, runs only to the dummy strap.
        set ctop [expr {$ge - $dir * ([balind::rule Cnt.c] - [balind::rule M1.c1])}]
        set dstrap0 [expr {$se - $dir * $dpc0}]
        set dstrap1 [expr {$dstrap0 - $dir * $cA}]
        set ns [llength $strips]
        set d [dict get $p dummies]
        for {set i 0} {$i < $ns} {incr i} {
            lassign [lindex $strips $i] xc role
            set xc [expr {$xc + $dx}]
            set c0 [expr {$ya + [balind::rule Cnt.c]}]
            set c1 [expr {$yb - [balind::rule Cnt.c]}]
            lappend shapes [balind::rect $dc [expr {$xc - $cA / 2.0}] $c0 [expr {$xc + $cA / 2.0}] $c1]
            set outer [expr {$i < $d || $i >= $ns - $d}]
            if {$outer} {
                set yend $dstrap1
            } else {
                set yend [balind::quad_bus_y $bus $role [expr {$se - $dir * $s1}] [expr {-$dir}]]
                lappend shapes {*}[balind::via 1 $xc $yend]
            }
            lappend shapes [balind::rect metal1 [expr {$xc - [balind::rule M1.a] / 2.0}] [expr {min($ctop, $yend)}] \
                [expr {$xc + [balind::rule M1.a] / 2.0}] [expr {max($ctop, $yend)}]]
        }

        # Tie the dummies to the strips beside them
        # Each dummy gate is contacted on the source/drain side. The metal1 strap runs on to the nearest
        # source strip of the row, which ties the dummies to that source.
        if {$d > 0} {
            foreach side {left right} {
                set ds [expr {$side eq "left" ? [lrange $fl 0 [expr {$d - 1}]] : [lrange $fl end-[expr {$d - 1}] end]}]
                set ss [expr {$side eq "left" ? [lrange $strips 0 $d] : [lrange $strips end-$d end]}]
                foreach f $ds {
                    set gc [expr {[lindex $f 0] + $dx + $l / 2.0}]
                    set hp [expr {$cA / 2.0 + [balind::rule Cnt.d]}]
                    set yq0 [expr {$se - $dir * ($dpc0 - [balind::rule Cnt.d])}]
                    set yq1 [expr {$se - $dir * ($dpc0 + $cA + [balind::rule Cnt.d])}]
                    lappend shapes [balind::rect poly [expr {$gc - $hp}] [expr {min($yq0, $yq1)}] [expr {$gc + $hp}] [expr {max($yq0, $yq1)}]]
                    lappend shapes [balind::rect poly [expr {$gc - $l / 2.0}] [expr {min($se, $yq0)}] [expr {$gc + $l / 2.0}] [expr {max($se, $yq0)}]]
                    lappend shapes [balind::rect pc [expr {$gc - $cA / 2.0}] [expr {min($dstrap0, $dstrap1)}] \
                        [expr {$gc + $cA / 2.0}] [expr {max($dstrap0, $dstrap1)}]]
                }
                set sx0 [expr {[lindex $ss 0 0] + $dx - [balind::rule M1.a] / 2.0}]
                set sx1 [expr {[lindex $ss end 0] + $dx + [balind::rule M1.a] / 2.0}]
                lappend shapes [balind::rect metal1 $sx0 [expr {min($dstrap0, $dstrap1)}] $sx1 [expr {max($dstrap0, $dstrap1)}]]
            }
        }
    }

    # Draw the metal2 buses and label them
    set nets [dict get $p nets]
    set labels {}
    dict for {role ys} $bus {
        foreach y $ys {
            lappend shapes [balind::rect metal2 $xl [expr {$y - $wbus / 2.0}] $xr [expr {$y + $wbus / 2.0}]]
        }

        # Place the label as an M2.a square between the first contact and the side verticals
        set lx [expr {-$pv / 2.0}]
        set ly [lindex $ys 0]
        set h [expr {[balind::rule M2.a] / 2.0}]
        lappend labels [list [dict get $nets $role] metal2 [balind::snap [expr {$lx - $h}]] \
            [balind::snap [expr {$ly - $h}]] [balind::snap [expr {$lx + $h}]] [balind::snap [expr {$ly + $h}]] 0]
    }

    # Draw the verticals at both sides with their via2
    set k 0
    foreach role $sdorder {
        if {![dict exists $vert $role]} continue
        incr k
        set ys [dict get $vert $role]
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [tcl::mathfunc::max {*}$ys]
        foreach x [list [expr {-$k * $pv}] [expr {$len + $k * $pv}]] {
            set x [balind::snap $x]
            lappend shapes [balind::rect metal3 [expr {$x - $wv / 2.0}] [expr {$y0 - $wbus / 2.0}] \
                [expr {$x + $wv / 2.0}] [expr {$y1 + $wbus / 2.0}]]
            foreach y $ys { lappend shapes {*}[balind::via 2 $x $y] }
        }
    }

    # Cover the active of a p quad with n-well
    set ylo [tcl::mathfunc::min {*}[lmap r $rowy {lindex $r 0}]]
    set yhi [expr {[tcl::mathfunc::max {*}[lmap r $rowy {lindex $r 0}]] + $w}]
    if {$kind eq "p"} {
        lappend shapes [balind::rect nwell [expr {-[balind::rule NW.c]}] [expr {$ylo - [balind::rule NW.c]}] \
            [expr {$len + [balind::rule NW.c]}] [expr {$yhi + [balind::rule NW.c]}]]
    }

    # Find the bounding box
    set ybot [expr {min(0.0, [lindex [lsort -real [lmap s $shapes {lindex $s 2}]] 0])}]
    set bbox [list [balind::snap [expr {min($xl, -[balind::rule NW.c])}]] [balind::snap $ybot] \
        [balind::snap [expr {max($xr, $len + ($kind eq "p" ? [balind::rule NW.c] : 0))}]] [balind::snap [lindex [lsort -real [lmap s $shapes {lindex $s 4}]] end]]]
    return [dict create shapes $shapes labels $labels fingers $fingers bbox $bbox params $p]
}

# Find the bus of a role that serves a row
# In two rows a source or drain role has a bus below and a bus above, and the nearest one
# beyond the row's edge is taken.
proc balind::quad_bus_y {bus role yref dir} {
    set best ""
    foreach y [dict get $bus $role] {
        if {($y - $yref) * $dir < -1e-6} continue
        if {$best eq "" || abs($y - $yref) < abs($best - $yref)} { set best $y }
    }
    if {$best eq ""} { error "balind::quad_cc: no $role bus beyond $yref" }
    return [balind::snap $best]
}

# Draw the quad into a new Magic cell
# The whole plan is made first, so a bad parameter paints nothing.
proc balind::quad_cc {given} {
    set plan [balind::quad_cc_plan $given]
    set p [dict get $plan params]
    return [balind::emit [dict get $p name] [dict get $plan shapes] [dict get $plan labels]]
}
