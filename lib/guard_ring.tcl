# lib/guard_ring.tcl: a closed guard ring around a box: p+ substrate ring (kind p, tied to vss) or n+ ring
# in an n-well that covers everything inside it (kind n, tied to vdd); contacted all round, metal1 on top.
# Reads lib/draw.tcl. balind::guard_ring_plan gives the shapes; balind::guard_ring paints a Magic cell.

source [file join [file dirname [info script]] draw.tcl]

proc balind::guard_ring_defaults {} {
    set space [tcl::mathfunc::max [balind::rule pSD.j] [balind::rule M1.b] [balind::rule Act.b]]
    set width [expr {[balind::rule Cnt.a] + 2 * [balind::rule Cnt.c]}]
    return [list name guard_ring kind p box "" space $space width [balind::snap $width] net ""]
}

proc balind::guard_ring_check {given} {
    set p [balind::params guard_ring [balind::guard_ring_defaults] \
        [dict merge {net auto} $given] {space width}]
    dict with p {}
    if {$kind ni {p n}} { error "balind::guard_ring: kind must be p or n, got '$kind'" }
    if {[llength $box] != 4} { error "balind::guard_ring: box must be {x0 y0 x1 y1}, got '$box'" }
    foreach v $box {
        if {![string is double -strict $v]} { error "balind::guard_ring: box must hold four numbers, got '$box'" }
        balind::on_grid guard_ring box $v
    }
    lassign $box x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} { error "balind::guard_ring: box '$box' is empty" }
    set wmin [expr {[balind::rule Cnt.a] + 2 * [balind::rule Cnt.c]}]
    if {$width < $wmin - 1e-9} {
        error "balind::guard_ring: width = $width is under Cnt.a + 2 Cnt.c ($wmin um): the ring cannot hold its contacts"
    }
    balind::on_grid guard_ring width $width
    balind::on_grid guard_ring space $space
    balind::at_least guard_ring space $space M1.b " (ring metal to the metal inside)"
    balind::at_least guard_ring space $space Act.b " (ring active to the active inside)"
    if {$net eq "auto"} { dict set p net [expr {$kind eq "p" ? "vss" : "vdd"}] }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} { error "balind::guard_ring: name '$name' is not a cell name" }
    return $p
}

# Shapes of the ring: four sides of tie diffusion, contacts along the middle of each, metal1 over all.
proc balind::guard_ring_plan {given} {
    set p [balind::guard_ring_check $given]
    lassign [dict get $p box] x0 y0 x1 y1
    set s [dict get $p space]
    set wr [dict get $p width]
    set a [balind::rule Cnt.a]
    set g [balind::rule grid]
    # Contacts stand one by one along the middle of the ring at pitch pc, whose space lies halfway between
    # Cnt.b and Cnt.b1, with one at each corner; each side is grown (by less than pc) so that its length
    # between corner contacts is a whole number of pitches. An odd grid step of growth goes right or up.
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
    if {$kind eq "n"} {
        set e [balind::rule NW.e]
        lappend shapes [balind::rect nwell [expr {$ox0 - $e}] [expr {$oy0 - $e}] [expr {$ox1 + $e}] [expr {$oy1 + $e}]]
    }
    # The label sits on the bottom side's metal1 between the first two contacts.
    set lx [expr {$ox0 + $h + $pc / 2.0}]
    set labels [list [list [dict get $p net] metal1 [balind::snap [expr {$lx - $h}]] [balind::snap $oy0] \
        [balind::snap [expr {$lx + $h}]] [balind::snap $iy0] 0]]
    set outer [list [balind::snap $ox0] [balind::snap $oy0] [balind::snap $ox1] [balind::snap $oy1]]
    set inner [list [balind::snap $ix0] [balind::snap $iy0] [balind::snap $ix1] [balind::snap $iy1]]
    return [dict create shapes $shapes labels $labels outer $outer inner $inner pitch $pc params $p]
}

# Draw the ring as a Magic cell; returns its name. Nothing is painted unless the parameters pass.
proc balind::guard_ring {given} {
    set plan [balind::guard_ring_plan $given]
    set p [dict get $plan params]
    return [balind::emit [dict get $p name] [dict get $plan shapes] [dict get $plan labels]]
}
