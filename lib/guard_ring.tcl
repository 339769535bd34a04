# Guard ring generator

source [file join [file dirname [info script]] draw.tcl]

# Give the default ring
# Kind p is a p+ substrate ring and kind n an n+ ring in an n-well that covers everything inside it.
proc balind::guard_ring_defaults {} {
    set space [tcl::mathfunc::max [balind::rule pSD.j] [balind::rule M1.b] [balind::rule Act.b]]
    set width [expr {[balind::rule Cnt.a] + 2 * [balind::rule Cnt.c]}]
    return [list name guard_ring kind p box "" space $space width [balind::snap $width] net ""]
}

# Check the parameters
# The net is set to auto before the check, because an empty default would be refused.
proc balind::guard_ring_check {given} {
    set p [balind::params guard_ring [balind::guard_ring_defaults] \
        [dict merge {net auto} $given] {space width}]
    dict with p {}

    # Check the kind and the box
    if {$kind ni {p n}} { error "balind::guard_ring: kind must be p or n, got '$kind'" }
    if {[llength $box] != 4} { error "balind::guard_ring: box must be {x0 y0 x1 y1}, got '$box'" }
    foreach v $box {
        if {![string is double -strict $v]} { error "balind::guard_ring: box must hold four numbers, got '$box'" }
        balind::on_grid guard_ring box $v
    }
    lassign $box x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} { error "balind::guard_ring: box '$box' is empty" }

    # Check the width and the space
    set wmin [expr {[balind::rule Cnt.a] + 2 * [balind::rule Cnt.c]}]
    if {$width < $wmin - 1e-9} {
        error "balind::guard_ring: width = $width is under Cnt.a + 2 Cnt.c ($wmin um): the ring cannot hold its contacts"
    }
    balind::on_grid guard_ring width $width
    balind::on_grid guard_ring space $space
    balind::at_least guard_ring space $space M1.b " (ring metal to the metal inside)"
    balind::at_least guard_ring space $space Act.b " (ring active to the active inside)"

    # Tie a p ring to vss and an n ring to vdd by default
    if {$net eq "auto"} { dict set p net [expr {$kind eq "p" ? "vss" : "vdd"}] }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} { error "balind::guard_ring: name '$name' is not a cell name" }
    return $p
}

# Plan the ring
# The four sides are tie diffusion under metal1, with contacts along the middle of each.
proc balind::guard_ring_plan {given} {
    set p [balind::guard_ring_check $given]
    lassign [dict get $p box] x0 y0 x1 y1
    set s [dict get $p space]
    set wr [dict get $p width]
    set a [balind::rule Cnt.a]
    set g [balind::rule grid]

    # Grow the ring to a whole number of contact pitches
    # The contacts sit at pitch pc with a space halfway between Cnt.b and Cnt.b1, and one sits in each corner.
    # Each side grows by less than pc, and an odd grid step of growth goes to the right or top.
    set pc [balind::snap [expr {$a + ([balind::rule Cnt.b] + [balind::rule Cnt.b1]) / 2.0}]]
    set h [expr {$wr / 2.0}]
    set ox0 [expr {$x0 - $s - $wr}]; set oy0 [expr {$y0 - $s - $wr}]
    set ox1 [expr {$x1 + $s + $wr}]; set oy1 [expr {$y1 + $s + $wr}]
    foreach {lo hi n} {ox0 ox1 nx oy0 oy1 ny} {
        set d [expr {[set $hi] - [set $lo] - $wr}]
        set $n [expr {int(ceil($d / $pc - 1e-9))}]
        set steps [expr {round(([set $n] * $pc - $d) / $g)}]
        set $lo [expr {[set $lo] - ($steps / 2) * $g}]
        set $hi [expr {[set $hi] + ($steps - $steps / 2) * $g}]
    }

    # Draw the four sides (bottom, top, left, right)
    set ix0 [expr {$ox0 + $wr}]; set iy0 [expr {$oy0 + $wr}]
    set ix1 [expr {$ox1 - $wr}]; set iy1 [expr {$oy1 - $wr}]
    set sides [list \
        [list $ox0 $oy0 $ox1 $iy0] [list $ox0 $iy1 $ox1 $oy1] \
        [list $ox0 $iy0 $ix0 $iy1] [list $ix1 $iy0 $ox1 $iy1]]
    set kind [dict get $p kind]
    set tie [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    set shapes {}
    foreach sd $sides { lappend shapes [balind::rect metal1 {*}$sd] }
    foreach sd $sides { lappend shapes [balind::rect $tie {*}$sd] }

    # Place the contacts
    set centres {}
    for {set i 0} {$i <= $nx} {incr i} {
        lappend centres [list [expr {$ox0 + $h + $i * $pc}] [expr {$oy0 + $h}]] [list [expr {$ox0 + $h + $i * $pc}] [expr {$oy1 - $h}]]
    }
    for {set j 1} {$j < $ny} {incr j} {
        lappend centres [list [expr {$ox0 + $h}] [expr {$oy0 + $h + $j * $pc}]] [list [expr {$ox1 - $h}] [expr {$oy0 + $h + $j * $pc}]]
    }
    foreach c $centres {
        lassign $c cx cy
        lappend shapes [balind::rect $cont [expr {$cx - $a / 2.0}] [expr {$cy - $a / 2.0}] [expr {$cx + $a / 2.0}] [expr {$cy + $a / 2.0}]]
    }

    # Cover an n ring and all inside it with n-well
    if {$kind eq "n"} {
        set e [balind::rule NW.e]
        lappend shapes [balind::rect nwell [expr {$ox0 - $e}] [expr {$oy0 - $e}] [expr {$ox1 + $e}] [expr {$oy1 + $e}]]
    }

    # Label the bottom side between the first two contacts
    set lx [expr {$ox0 + $h + $pc / 2.0}]
    set labels [list [list [dict get $p net] metal1 [balind::snap [expr {$lx - $h}]] [balind::snap $oy0] \
        [balind::snap [expr {$lx + $h}]] [balind::snap $iy0] 0]]
    set outer [list [balind::snap $ox0] [balind::snap $oy0] [balind::snap $ox1] [balind::snap $oy1]]
    set inner [list [balind::snap $ix0] [balind::snap $iy0] [balind::snap $ix1] [balind::snap $iy1]]
    return [dict create shapes $shapes labels $labels outer $outer inner $inner pitch $pc params $p]
}

# Draw the ring into a new Magic cell
# The whole plan is made first, so a bad parameter paints nothing.
proc balind::guard_ring {given} {
    set plan [balind::guard_ring_plan $given]
    set p [dict get $plan params]
    return [balind::emit [dict get $p name] [dict get $plan shapes] [dict get $plan labels]]
}
