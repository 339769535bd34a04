# lib/draw.tcl: shared pieces of the balind generators: grid snapping, parameter checks, and the shapes
# of a contact row, a via and a label. Reads lib/rules.tcl; shapes are lists {layer x0 y0 x1 y1} in um.
# balind::emit paints a shape list into a new Magic cell; everything else runs in plain tclsh too.

source [file join [file dirname [info script]] rules.tcl]

# Round a length in um to the layout grid (nearest step).
proc balind::snap {x} {
    set g [balind::rule grid]
    return [format %.3f [expr {round($x / $g) * $g}]]
}

# Merge user parameters over defaults: an unknown key, a missing value or a value that is not a number
# where a number is expected stops the generator with a message naming the parameter.
proc balind::params {who defaults given numeric} {
    if {[llength $given] % 2 != 0} {
        error "balind::$who: parameters must be a dict of name value pairs, got '$given'"
    }
    foreach {k v} $given {
        if {![dict exists $defaults $k]} {
            error "balind::$who: unknown parameter '$k' (known: [dict keys $defaults])"
        }
    }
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

# Refuse a value below a rule, naming both.
proc balind::at_least {who pname value rule {what ""}} {
    set r [balind::rule $rule]
    if {$value < $r - 1e-9} {
        error "balind::$who: $pname = $value is under rule $rule ($r um)$what"
    }
}

# Refuse a value that is off the layout grid.
proc balind::on_grid {who pname value} {
    set g [balind::rule grid]
    if {abs($value / $g - round($value / $g)) > 1e-6} {
        error "balind::$who: $pname = $value is not on the $g um grid"
    }
}

proc balind::rect {layer x0 y0 x1 y1} {
    return [list $layer [balind::snap $x0] [balind::snap $y0] [balind::snap $x1] [balind::snap $y1]]
}

# A via1 or via2 as Magic draws it (cut plus M(n+1).c on each side), centred at x y, with its landing metal:
# the lower metal Vn.c1 beyond the cut along y and Vn.c along x; the upper metal is the bus or line itself.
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

# The width of a bus or line that lands vias of level n: the cut plus the endcap enclosure on both sides.
proc balind::line_width {n} {
    set w [expr {[balind::rule V$n.a] + 2 * [balind::rule M[expr {$n + 1}].c1]}]
    set g [balind::rule grid]
    return [format %.3f [expr {ceil($w / $g - 1e-9) * $g}]]
}

# Paint a list of shapes and labels into a new Magic cell; labels are {text layer x0 y0 x1 y1 port_index}
# (port_index 0: a plain label). Returns the cell name. Fails if the cell exists already.
proc balind::emit {cell shapes labels} {
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "balind::emit: cell '$cell' exists already"
    }
    load $cell -silent
    foreach s $shapes {
        lassign $s layer x0 y0 x1 y1
        box $x0 $y0 $x1 $y1
        paint $layer
    }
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
