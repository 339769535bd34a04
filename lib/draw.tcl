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
