# Shared pieces of the balind generators

source [file join [file dirname [info script]] rules.tcl]

# Snap a length to the grid
proc balind::snap {x} {
    set g [balind::rule grid]
    return [format %.3f [expr {round($x / $g) * $g}]]
}

# Merge the given parameters over the defaults
# A bad name or value stops the generator with a message that names the parameter.
proc balind::params {who defaults given numeric} {
    # Refuse odd lists and unknown names
    if {[llength $given] % 2 != 0} {
        error "balind::$who: parameters must be a dict of name value pairs, got '$given'"
    }
    foreach {k v} $given {
        if {![dict exists $defaults $k]} {
            error "balind::$who: unknown parameter '$k' (known: [dict keys $defaults])"
        }
    }

    # Refuse empty values and garbled numbers
    set p [dict merge $defaults $given]
    dict for {k v} $p {
        if {$v eq ""} {
            error "balind::$who: parameter '$k' has no value"
        }
        if {$k in $numeric && ![string is double -strict $v]} {
            error "balind::$who: parameter '$k' must be a number, got '$v'"
        }
    }
    return $p
}

# Refuse a value under a rule
proc balind::at_least {who pname value rule {what ""}} {
    set r [balind::rule $rule]
    if {$value < $r - 1e-9} {
        error "balind::$who: $pname = $value is under rule $rule ($r um)$what"
    }
}

# Refuse a value off the grid
proc balind::on_grid {who pname value} {
    set g [balind::rule grid]
    if {abs($value / $g - round($value / $g)) > 1e-6} {
        error "balind::$who: $pname = $value is not on the $g um grid"
    }
}

# Refuse a bus too narrow for its vias, or a name that is no cell name
proc balind::bus_and_name {who wbus name} {
    if {$wbus < [balind::line_width 1] - 1e-9} {
        error "balind::$who: wbus = $wbus is under V1.a + 2 M2.c1 ([balind::line_width 1] um)"
    }
    balind::on_grid $who wbus $wbus
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} { error "balind::$who: name '$name' is not a cell name" }
}

# Make one shape {layer x0 y0 x1 y1} on the grid
proc balind::rect {layer x0 y0 x1 y1} {
    return [list $layer [balind::snap $x0] [balind::snap $y0] [balind::snap $x1] [balind::snap $y1]]
}

# Make a via1 or via2 at x y with its lower metal
# Magic's via is the cut grown by M(n+1).c on each side. The lower metal encloses the cut by Vn.c
# along x and by Vn.c1 along y. The upper metal is left to the bus or line that the via lands on.
proc balind::via {n x y} {
    set cut [expr {[balind::rule V$n.a] + 2 * [balind::rule M[expr {$n + 1}].c]}]
    set h [expr {$cut / 2.0}]
    set ex [expr {[balind::rule V$n.c] - [balind::rule M[expr {$n + 1}].c]}]
    set ey [expr {[balind::rule V$n.c1] - [balind::rule M[expr {$n + 1}].c]}]
    set low [expr {$n == 1 ? "metal1" : "metal$n"}]
    set vlayer [expr {$n == 1 ? "via1" : "via2"}]
    return [list \
        [balind::rect $low [expr {$x - $h - $ex}] [expr {$y - $h - $ey}] [expr {$x + $h + $ex}] [expr {$y + $h + $ey}]] \
        [balind::rect $vlayer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]]
}

# Size a line for vias of level n
# The width is the cut plus the endcap enclosure M(n+1).c1 on both sides, rounded up to the grid.
proc balind::line_width {n} {
    set w [expr {[balind::rule V$n.a] + 2 * [balind::rule M[expr {$n + 1}].c1]}]
    set g [balind::rule grid]
    return [format %.3f [expr {ceil($w / $g - 1e-9) * $g}]]
}

# Paint shapes and labels into a new Magic cell
# This is the only proc here that needs Magic. A label is {text layer x0 y0 x1 y1 port_index},
# and port_index 0 makes a plain label.
proc balind::emit {cell shapes labels} {
    # Refuse a cell that exists already
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "balind::emit: cell '$cell' exists already"
    }

    # Paint the shapes
    load $cell -silent
    foreach s $shapes {
        lassign $s layer x0 y0 x1 y1
        box $x0 $y0 $x1 $y1
        paint $layer
    }

    # Place the labels and ports
    foreach l $labels {
        lassign $l text layer x0 y0 x1 y1 port
        box $x0 $y0 $x1 $y1
        label $text c $layer
        if {$port > 0} {
            port make $port
        }
    }
    select clear
    return $cell
}

# Draw metal2 buses, their labels and the metal3 verticals that join a net's buses
# bus is a dict of net to the y of its buses. Each net of vert gets a vertical at both sides, the k-th
# one k pitches out from xa on the left and from xb on the right. The label is an M2.a square at the left.
proc balind::buses {bus vert xl xr xa xb wbus} {
    set wv [balind::line_width 2]
    set pv [expr {$wv + [balind::rule M3.b]}]
    set shapes {}
    set labels {}
    dict for {net ys} $bus {
        foreach y $ys {
            lappend shapes [balind::rect metal2 $xl [expr {$y - $wbus / 2.0}] $xr [expr {$y + $wbus / 2.0}]]
        }
        set lx [expr {$xa - $pv / 2.0}]
        set ly [lindex $ys 0]
        set h [expr {[balind::rule M2.a] / 2.0}]
        lappend labels [list $net metal2 [balind::snap [expr {$lx - $h}]] [balind::snap [expr {$ly - $h}]] \
            [balind::snap [expr {$lx + $h}]] [balind::snap [expr {$ly + $h}]] 0]
    }

    # Join each listed net's buses at both sides
    set k 0
    foreach net $vert {
        incr k
        set ys [dict get $bus $net]
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [tcl::mathfunc::max {*}$ys]
        foreach x [list [expr {$xa - $k * $pv}] [expr {$xb + $k * $pv}]] {
            set x [balind::snap $x]
            lappend shapes [balind::rect metal3 [expr {$x - $wv / 2.0}] [expr {$y0 - $wbus / 2.0}] \
                [expr {$x + $wv / 2.0}] [expr {$y1 + $wbus / 2.0}]]
            foreach y $ys { lappend shapes {*}[balind::via 2 $x $y] }
        }
    }
    return [list $shapes $labels]
}

# Find the bounding box of shapes
proc balind::bbox {shapes} {
    set x0 [tcl::mathfunc::min {*}[lmap s $shapes {lindex $s 1}]]
    set y0 [tcl::mathfunc::min {*}[lmap s $shapes {lindex $s 2}]]
    set x1 [tcl::mathfunc::max {*}[lmap s $shapes {lindex $s 3}]]
    set y1 [tcl::mathfunc::max {*}[lmap s $shapes {lindex $s 4}]]
    return [list [balind::snap $x0] [balind::snap $y0] [balind::snap $x1] [balind::snap $y1]]
}

# Move shapes by dx, dy
proc balind::shift {shapes dx dy} {
    return [lmap s $shapes {
        lassign $s layer x0 y0 x1 y1
        balind::rect $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
    }]
}

# Place a row's tokens along x
# Tokens are {strip net}, {gate ...} and {break}. A strip at the start of an island sits Cnt.c inside its
# edge, and the next gate gc beyond the strip. After a gate, the strip sits gc from it and the next gate gc
# beyond the strip. A finger is {x ...} with the gate token's fields, and a strip {x net}.
proc balind::place_row {tok l gc} {
    set cA [balind::rule Cnt.a]
    set endx [expr {[balind::rule Cnt.c] + $cA + $gc}]
    set sd [expr {2 * $gc + $cA}]
    set x0 0.0
    set islands {}
    set fingers {}
    set strips {}
    set xr ""
    foreach t $tok {
        switch [lindex $t 0] {
            strip {
                if {$xr eq ""} {
                    set xc [expr {$x0 + [balind::rule Cnt.c] + $cA / 2.0}]
                    set next [expr {$x0 + $endx}]
                } else {
                    set xc [expr {$xr + $gc + $cA / 2.0}]
                    set next [expr {$xr + $sd}]
                }
                lappend strips [list [balind::snap $xc] [lindex $t 1]]
            }
            gate {
                lappend fingers [list [balind::snap $next] {*}[lrange $t 1 end]]
                set xr [expr {$next + $l}]
            }
            break {
                set x1 [expr {$xr + $endx}]
                lappend islands [list [balind::snap $x0] [balind::snap $x1]]
                set x0 [expr {$x1 + [balind::rule Act.b]}]
                set xr ""
            }
        }
    }

    # Close the last island
    set x1 [expr {$xr + $endx}]
    lappend islands [list [balind::snap $x0] [balind::snap $x1]]
    return [dict create islands $islands fingers $fingers strips $strips length [balind::snap $x1]]
}
