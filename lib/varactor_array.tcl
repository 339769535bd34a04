# MOS-capacitor array generator

source [file join [file dirname [info script]] mirror.tcl]
source [file join [file dirname [info script]] guard_ring.tcl]

# Give the default array
# Each unit is one gate of w by l with its source and drain on one net. The two halves A and B take whole
# rows in the order ABBA, so their centroids coincide. With interleave none, half A takes rows by cols on
# the left and half B the same on the right, which keeps each half in one well. Body auto is vss for n
# and vdd for p. With body half, each block of neighbouring rows of
# one half in a p array sits in its own n-well, tied to that half's source and drain net by an n+ ring.
proc balind::varactor_array_defaults {} {
    return {
        name varactor_array kind n w 2.0 l 1.0 rows 4 cols 2 halves 2 interleave rows order auto dummies 1
        nets {ga ga sa sa gb gb sb sb} body auto wbus 0.30
    }
}

# Check the parameters
proc balind::varactor_array_check {given} {
    set p [balind::params varactor_array [balind::varactor_array_defaults] $given {w l wbus}]
    dict with p {}

    # Check the kind, the counts and the body
    if {$kind ni {n p}} { error "balind::varactor_array: kind must be n or p, got '$kind'" }
    foreach k {rows cols} {
        set v [dict get $p $k]
        if {![string is integer -strict $v] || $v < 1} { error "balind::varactor_array: $k must be a positive whole number, got '$v'" }
    }
    if {$halves ni {1 2}} { error "balind::varactor_array: halves must be 1 or 2, got '$halves'" }
    if {$body eq "half" && $kind ne "p"} { error "balind::varactor_array: body half needs kind p, because only a p array has wells to split" }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $body]} { error "balind::varactor_array: body '$body' is not a net name" }
    if {$body eq "auto"} { dict set p body [expr {$kind eq "n" ? "vss" : "vdd"}] }

    # Check the nets of each half
    if {[llength $nets] % 2 != 0} { error "balind::varactor_array: nets must be a dict, got '$nets'" }
    set keys [expr {$halves == 2 ? {ga sa gb sb} : {ga sa}}]
    foreach k $keys {
        if {![dict exists $nets $k] || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $nets $k]]} {
            error "balind::varactor_array: nets has no name for '$k'"
        }
    }

    # Give each row its half
    # Two interleaved halves need the rows in fours (ABBA), or their centroids part by a row.
    if {$interleave ni {rows none}} { error "balind::varactor_array: interleave must be rows or none, got '$interleave'" }
    if {$interleave eq "none"} {
        if {$halves != 2} { error "balind::varactor_array: interleave none needs two halves" }
        if {$order ne "auto"} { error "balind::varactor_array: interleave none takes no order" }
        dict set p order [lrepeat $rows A]
    } elseif {$order eq "auto"} {
        if {$halves == 2 && $rows % 4 != 0} {
            error "balind::varactor_array: rows = $rows is no multiple of 4, which two halves in ABBA order need"
        }
        set order {}
        for {set r 0} {$r < $rows} {incr r} {
            lappend order [expr {$halves == 1 || $r % 4 == 0 || $r % 4 == 3 ? "A" : "B"}]
        }
        dict set p order $order
    }
    set order [dict get $p order]
    if {[llength $order] != $rows} { error "balind::varactor_array: order '$order' must give one half a row ($rows rows)" }
    foreach h $order {
        if {$h ni [expr {$halves == 2 ? {A B} : {A}}]} { error "balind::varactor_array: order '$order' names a half '$h' the array does not have" }
    }
    if {$halves == 2 && $interleave eq "rows"} {
        set ia [lsearch -all $order A]
        set ib [lsearch -all $order B]
        if {[llength $ia] != [llength $ib]} { error "balind::varactor_array: order '$order' gives the halves unequal rows" }
        if {[tcl::mathop::+ {*}$ia] != [tcl::mathop::+ {*}$ib]} {
            error "balind::varactor_array: order '$order' parts the halves' centroids; give each half rows that mirror the other's (ABBA)"
        }
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} { error "balind::varactor_array: name '$name' is not a cell name" }
    return $p
}

# Plan one row as a mirror of one device with its source and drain on one net
# Dummies on another net than the body stand apart on the body net, so that they add no capacitance.
proc balind::varactor_row {p half} {
    set nets [dict get $p nets]
    set h [string tolower $half]
    set sd [dict get $nets s$h]
    set dev [list d $sd g [dict get $nets g$h] s $sd]
    set body [dict get $p body]
    set dnet [expr {$body eq "half" || $body eq $sd ? "share" : $body}]
    return [balind::mirror_plan [list name [dict get $p name]_$half kind [dict get $p kind] \
        w [dict get $p w] l [dict get $p l] pattern [string repeat X [dict get $p cols]] \
        dummies [dict get $p dummies] dummy_net $dnet nets [list X $dev] wbus [dict get $p wbus]]]
}

# Plan a block of rows in the given order
proc balind::varactor_block {p order} {
    set wbus [dict get $p wbus]
    set split [expr {[dict get $p body] eq "half"}]

    # Plan the row of each half once
    set rowplan {}
    foreach half [lsort -unique $order] { dict set rowplan $half [balind::varactor_row $p $half] }
    set len [dict get [dict get $rowplan A] length]

    # Group neighbouring rows of one half into blocks
    set blocks {}
    foreach half $order {
        if {[llength $blocks] > 0 && [lindex $blocks end 0] eq $half} {
            lset blocks end 1 [expr {[lindex $blocks end 1] + 1}]
        } else {
            lappend blocks [list $half 1]
        }
    }

    # Stack the blocks from the bottom up
    # A row spans its core and its two buses, and the rows of a block stand M2.b apart. A split block
    # sits in its own ring and well, and the next block starts NW.b1 or NBL.c beyond that well, because
    # the wells are on different nets.
    set shapes {}
    set fingers {}
    set bus {}
    set rings {}
    set y 0.0
    foreach blk $blocks {
        lassign $blk half nrow
        set rp [dict get $rowplan $half]
        set core [dict get $rp core]
        set ys [concat {*}[dict values [dict get $rp bus]]]
        lassign [balind::bbox $core] cx0 cy0 cx1 cy1
        set lo [expr {min($cy0, [tcl::mathfunc::min {*}$ys] - $wbus / 2.0)}]
        set hi [expr {max($cy1, [tcl::mathfunc::max {*}$ys] + $wbus / 2.0)}]
        set pitch [expr {$hi - $lo + [balind::rule M2.b]}]
        set top [expr {$hi + ($nrow - 1) * $pitch}]
        set gap [balind::rule M2.b]
        set base $lo
        if {$split} {
            set rplan [balind::guard_ring_plan [list name ring kind n box [list $cx0 $lo $cx1 [balind::snap $top]] \
                net [dict get $p nets s[string tolower $half]]]]
            lassign [dict get $rplan outer] rx0 ry0 rx1 ry1
            set base [expr {$ry0 - [balind::rule NW.e]}]
            set top [expr {$ry1 + [balind::rule NW.e]}]
            set gap [expr {max([balind::rule NW.b1], [balind::rule NBL.c])}]
        }
        set dy0 [balind::snap [expr {$y - $base}]]
        for {set r 0} {$r < $nrow} {incr r} {
            set dy [balind::snap [expr {$dy0 + $r * $pitch}]]
            lappend shapes {*}[balind::shift $core 0 $dy]
            dict for {net bys} [dict get $rp bus] {
                foreach b $bys { dict lappend bus $net [balind::snap [expr {$b + $dy}]] }
            }
            foreach f [dict get $rp fingers] {
                lassign $f fx fy letter
                lappend fingers [list $fx [balind::snap [expr {$fy + $dy}]] [expr {$letter eq "D" ? "D" : $half}]]
            }
            if {$split} {
                lappend rings [list $rx0 $rx1 [balind::snap [expr {[lindex [dict get $rp bus] 1 0] + $dy}]] \
                    [dict get $rplan params width]]
            }
        }
        if {$split} { lappend shapes {*}[balind::shift [dict get $rplan shapes] 0 $dy0] }
        set y [expr {$top + $dy0 + $gap}]
    }

    # Tie each split row's ring to its half
    # The source and drain bus crosses the ring's sides, and a via1 drops onto each.
    foreach r $rings {
        lassign $r rx0 rx1 yb wr
        foreach x [list [expr {$rx0 + $wr / 2.0}] [expr {$rx1 - $wr / 2.0}]] {
            lappend shapes {*}[balind::via 1 $x $yb]
        }
    }

    # Draw the buses and join each net's rows at both sides
    # The verticals stand outside the rings, so the ring ties keep clear of them.
    set xa [expr {$split ? [lindex [lindex $rings 0] 0] : 0.0}]
    set xb [expr {$split ? [lindex [lindex $rings 0] 1] : $len}]
    set vert {}
    dict for {net ys} $bus { if {[llength $ys] > 1} { lappend vert $net } }
    set wv [balind::line_width 2]
    set pv [expr {$wv + [balind::rule M3.b]}]
    set nv [llength $vert]
    set xl [expr {$xa - max($nv, 1) * $pv - $wv / 2.0}]
    set xr [expr {$xb + max($nv, 1) * $pv + $wv / 2.0}]
    lassign [balind::buses $bus $vert $xl $xr $xa $xb $wbus] bshapes labels
    lappend shapes {*}$bshapes

    return [dict create shapes $shapes labels $labels fingers $fingers bbox [balind::bbox $shapes] \
        bus $bus xl $xl xr $xr]
}

# Plan the array
# The plan holds shapes, labels, fingers {xc yc half} and the bounding box, and it paints nothing.
proc balind::varactor_array_plan {given} {
    set p [balind::varactor_array_check $given]
    set order [dict get $p order]
    if {[dict get $p interleave] eq "rows"} {
        set plan [balind::varactor_block $p $order]
        return [dict merge $plan [dict create params $p]]
    }

    # Place half B beside half A
    # The blocks are alike, so B is A's block on B's nets, moved right by A's width and a gap. Split
    # wells stand NW.b1 or NBL.c apart, and otherwise the gap keeps the verticals M3.b apart.
    set a [balind::varactor_block $p $order]
    set nets [dict get $p nets]
    set pb $p
    dict set pb nets [dict create ga [dict get $nets gb] sa [dict get $nets sb]]
    set b [balind::varactor_block $pb $order]
    set gap [expr {[dict get $p body] eq "half" ? max([balind::rule NW.b1], [balind::rule NBL.c]) : [balind::rule M3.b]}]
    lassign [dict get $a bbox] ax0 ay0 ax1 ay1
    set dx [balind::snap [expr {$ax1 - $ax0 + $gap}]]
    set shapes [concat [dict get $a shapes] [balind::shift [dict get $b shapes] $dx 0]]
    set labels [dict get $a labels]
    foreach lab [dict get $b labels] {
        lassign $lab text layer x0 y0 x1 y1 port
        lappend labels [list $text $layer [balind::snap [expr {$x0 + $dx}]] $y0 [balind::snap [expr {$x1 + $dx}]] $y1 $port]
    }

    # Bridge the buses of a net that both halves use across the gap
    # The blocks are alike, so such a net's buses stand at the same heights in both.
    set wbus [dict get $p wbus]
    dict for {net ys} [dict get $a bus] {
        if {![dict exists [dict get $b bus] $net]} continue
        foreach y $ys {
            lappend shapes [balind::rect metal2 [dict get $a xr] [expr {$y - $wbus / 2.0}] \
                [expr {[dict get $b xl] + $dx}] [expr {$y + $wbus / 2.0}]]
        }
    }

    set fingers [dict get $a fingers]
    foreach f [dict get $b fingers] {
        lassign $f fx fy half
        lappend fingers [list [balind::snap [expr {$fx + $dx}]] $fy [expr {$half eq "D" ? "D" : "B"}]]
    }
    return [dict create shapes $shapes labels $labels fingers $fingers bbox [balind::bbox $shapes] params $p]
}

# Draw the array into a new Magic cell
# The whole plan is made first, so a bad parameter paints nothing.
proc balind::varactor_array {given} {
    set plan [balind::varactor_array_plan $given]
    return [balind::emit [dict get $plan params name] [dict get $plan shapes] [dict get $plan labels]]
}
