# Tests of the varactor_array plan

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. varactor_array.tcl]

# Report each test as it runs
configure -verbose {pass skip error}

# Spell each row's half from the bottom up
proc row_halves {plan} {
    set fingers [dict get $plan fingers]
    set out ""
    foreach y [lsort -real -unique [lmap f $fingers {lindex $f 1}]] {
        set row [lsearch -all -inline -real -index 1 $fingers $y]
        append out [lindex [lsearch -inline -not -index 2 $row D] 2]
    }
    return $out
}

# Count one half's fingers
proc finger_count {plan half} {
    llength [lsearch -all -index 2 [dict get $plan fingers] $half]
}

# Average one half's finger centres
proc centroid {plan half} {
    set fs [lsearch -all -inline -index 2 [dict get $plan fingers] $half]
    set sx 0.0
    set sy 0.0
    foreach f $fs { set sx [expr {$sx + [lindex $f 0]}]; set sy [expr {$sy + [lindex $f 1]}] }
    list [expr {$sx / [llength $fs]}] [expr {$sy / [llength $fs]}]
}

# Tell whether the two halves' centroids meet within one grid step
proc centroids_meet {plan} {
    lassign [centroid $plan A] ax ay
    lassign [centroid $plan B] bx by
    expr {abs($ax - $bx) <= 0.005 + 1e-9 && abs($ay - $by) <= 0.005 + 1e-9}
}

# Count the shapes on one layer
proc count_layer {plan layer} {
    llength [lsearch -all -index 0 [dict get $plan shapes] $layer]
}

# Tell whether two shapes overlap or abut
proc touch {a b} {
    lassign $a - ax0 ay0 ax1 ay1
    lassign $b - bx0 by0 bx1 by1
    expr {$ax0 <= $bx1 + 1e-9 && $bx0 <= $ax1 + 1e-9 && $ay0 <= $by1 + 1e-9 && $by0 <= $ay1 + 1e-9}
}

# Follow a merged group to its root
proc root {up i} {
    while {[lindex $up $i] != $i} { set i [lindex $up $i] }
    return $i
}

# Merge the shapes that touch and list each shape's group
# joins gives, for each layer, the layers it connects to.
proc merge {rs joins} {
    set n [llength $rs]
    set up {}
    for {set i 0} {$i < $n} {incr i} { lappend up $i }
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $rs $i]
        set to [dict get $joins [lindex $a 0]]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set b [lindex $rs $j]
            if {[lindex $b 0] in $to && [touch $a $b]} { lset up [root $up $i] [root $up $j] }
        }
    }
    lmap i [lsearch -all $up *] { root $up $i }
}

# Count the separate n-well regions
proc well_count {plan} {
    llength [lsort -unique [merge [lsearch -all -inline -index 0 [dict get $plan shapes] nwell] {nwell nwell}]]
}

# Group the conductors that touch into nets, named by their labels
# A layer joins only the layers that Magic connects it to: a via joins the metals on either side,
# and a contact joins its layer to metal1.
set joins {
    metal1 {metal1 via1 pc ndc pdc} via1 {metal1 via1 metal2} metal2 {via1 metal2 via2}
    via2 {metal2 via2 metal3} metal3 {via2 metal3} poly {poly pc} pc {poly pc metal1}
    ndc {ndc metal1} pdc {pdc metal1}
}
proc wiring {plan} {
    set rs [lsearch -all -inline -regexp -index 0 [dict get $plan shapes] {^(metal[123]|via[12]|poly|pc|ndc|pdc)$}]
    set groups [merge $rs $::joins]
    set names {}
    set labelled {}
    foreach lab [dict get $plan labels] {
        lassign $lab text layer x0 y0 x1 y1
        set g [group_at $rs $groups $layer [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
        dict lappend names $g $text
        dict lappend labelled $text $g
    }
    dict create rects $rs groups $groups names $names labelled $labelled
}

# Find the group of the shape on a layer under a point
proc group_at {rs groups layer x y} {
    foreach r $rs g $groups {
        lassign $r l x0 y0 x1 y1
        if {$l eq $layer && $x0 <= $x + 1e-9 && $x <= $x1 + 1e-9 && $y0 <= $y + 1e-9 && $y <= $y1 + 1e-9} { return $g }
    }
    return none
}

# Name the net under a point, or floating
proc net_at {wires layer x y} {
    set g [group_at [dict get $wires rects] [dict get $wires groups] $layer $x $y]
    if {![dict exists $wires names $g]} { return floating }
    join [lsort -unique [dict get $wires names $g]] +
}

# List the opens and shorts among the labelled nets
proc net_faults {wires} {
    set faults {}
    dict for {net gs} [dict get $wires labelled] {
        if {[llength [lsort -unique $gs]] != 1} { lappend faults "$net open" }
    }
    dict for {g names} [dict get $wires names] {
        if {[llength [lsort -unique $names]] != 1} { lappend faults "[join [lsort -unique $names] +] short" }
    }
    return $faults
}

# Count each gate net that the fingers of a kind reach
proc gate_nets {plan which} {
    set wires [wiring $plan]
    set out {}
    foreach f [dict get $plan fingers] {
        lassign $f x y half
        if {($which eq "dummies") == ($half eq "D")} { dict incr out [net_at $wires poly $x $y] }
    }
    return $out
}

# Check the row order and the centroids
test order-abba "four rows take the halves in ABBA order" -body {
    row_halves [balind::varactor_array_plan {rows 4}]
} -result ABBA

test order-abba-8 "eight rows repeat ABBA" -body {
    row_halves [balind::varactor_array_plan {rows 8}]
} -result ABBAABBA

test centroid-rows "the halves' centroids meet within one grid step" -body {
    lmap given {{rows 4} {rows 8 cols 3} {rows 4 cols 5 dummies 2} {kind p body half rows 4}} {
        centroids_meet [balind::varactor_array_plan $given]
    }
} -result {1 1 1 1}

# Check the finger counts
test fingers-equal "both halves have rows x cols / 2 fingers, and each row two dummies a side" -body {
    set p [balind::varactor_array_plan {rows 4 cols 3 dummies 2}]
    list [finger_count $p A] [finger_count $p B] [finger_count $p D]
} -result {6 6 16}

test fingers-none "interleave none gives each half rows x cols fingers" -body {
    set p [balind::varactor_array_plan {rows 2 cols 3 interleave none}]
    list [finger_count $p A] [finger_count $p B] [finger_count $p D]
} -result {6 6 8}

test fingers-one-half "one half takes every row" -body {
    set p [balind::varactor_array_plan {rows 2 cols 2 halves 1 nets {ga vp sa vdd}}]
    list [row_halves $p] [finger_count $p A] [finger_count $p B] [finger_count $p D]
} -result {AA 4 0 4}

# Check the halves side by side
test none-sides "interleave none puts A wholly left of B, with equal y centroids" -body {
    set p [balind::varactor_array_plan {rows 2 interleave none}]
    set ax [lmap f [lsearch -all -inline -index 2 [dict get $p fingers] A] {lindex $f 0}]
    set bx [lmap f [lsearch -all -inline -index 2 [dict get $p fingers] B] {lindex $f 0}]
    lassign [centroid $p A] - ay
    lassign [centroid $p B] - by
    list [expr {[tcl::mathfunc::max {*}$ax] < [tcl::mathfunc::min {*}$bx]}] [expr {abs($ay - $by) <= 0.005 + 1e-9}]
} -result {1 1}

# Check the split wells
test body-half-wells "body half gives each block of one half its own n-well and n+ ring" -body {
    set p [balind::varactor_array_plan {kind p body half rows 4}]
    list [well_count $p] [expr {[count_layer $p nsd] / 4}]
} -result {3 3}

test body-half-none "body half with interleave none gives one well and ring a half" -body {
    set p [balind::varactor_array_plan {kind p body half interleave none rows 1 w 12.0 l 4.0}]
    list [well_count $p] [expr {[count_layer $p nsd] / 4}]
} -result {2 2}

test body-half-apart "no well holds fingers of both halves" -body {
    set p [balind::varactor_array_plan {kind p body half rows 4}]
    set wells [lsearch -all -inline -index 0 [dict get $p shapes] nwell]
    set groups [merge $wells {nwell nwell}]
    set halves {}
    foreach f [lsearch -all -inline -not -index 2 [dict get $p fingers] D] {
        lassign $f x y half
        dict lappend halves [group_at $wells $groups nwell $x $y] $half
    }
    lmap g [dict keys $halves] { llength [lsort -unique [dict get $halves $g]] }
} -result {1 1 1}

test body-shared-rings "a p array without body half draws no ring of its own" -body {
    count_layer [balind::varactor_array_plan {kind p rows 4}] nsd
} -result 0

# Check the dummies and the wiring
test dummies-on-body "an n array whose source and drain are not vss puts its dummies on a vss bus" -body {
    set p [balind::varactor_array_plan {rows 4}]
    list [lsearch -exact [lmap l [dict get $p labels] {lindex $l 0}] vss] [gate_nets $p dummies] [count_layer $p ndiff]
} -result {0 {vss 8} 12}

test dummies-share "dummies share the diffusion when the source and drain net is the body" -body {
    set p [balind::varactor_array_plan {rows 4 nets {ga ga sa vss gb gb sb vss}}]
    list [gate_nets $p dummies] [count_layer $p ndiff]
} -result {{vss 8} 4}

test gates "each half's gates reach its own gate bus" -body {
    lmap given {{rows 4} {rows 4 nets {ga vctrl sa s1 gb vctrl sb s2}} {kind p body half rows 4}} {
        gate_nets [balind::varactor_array_plan $given] working
    }
} -result {{ga 4 gb 4} {vctrl 8} {ga 4 gb 4}}

test wiring "no labelled net is open or shorted" -body {
    set faults {}
    foreach given {{rows 4} {rows 8 cols 3} {kind p body half rows 4} {kind p body half interleave none rows 1 w 12.0 l 4.0}} {
        lappend faults {*}[net_faults [wiring [balind::varactor_array_plan $given]]]
    }
    set faults
} -result {}

# Join a net of both halves (the dummies' vss here) across the gap
test none-shared-net "interleave none joins a net of both halves into one piece" -body {
    net_faults [wiring [balind::varactor_array_plan {rows 2 interleave none}]]
} -result {}

# Return the nets as given
test none-params "interleave none returns the nets it was given" -body {
    dict get [balind::varactor_array_plan {rows 1 interleave none}] params nets
} -result {ga ga sa sa gb gb sb sb}

# Refuse an order that parts the halves' centroids
test order-centroid "an order whose halves' centroids part is refused, naming the order" -body {
    lmap given {{rows 2 order {A B}} {rows 4 order {A B A B}}} {
        expr {[catch {balind::varactor_array_plan $given} msg] ? [string match {*order*} $msg] : [centroids_meet $msg]}
    }
} -result {1 1}

# Check the grid
test on-grid "every shape is on the 0.005 um grid" -body {
    set off 0
    foreach given {{rows 4} {kind p body half rows 4} {interleave none rows 2}} {
        foreach s [dict get [balind::varactor_array_plan $given] shapes] {
            foreach v [lrange $s 1 4] { if {abs($v / 0.005 - round($v / 0.005)) > 1e-6} { incr off } }
        }
    }
    set off
} -result 0

# Check the refusals of the row counts
test rows-two "rows 2 with two interleaved halves is refused" -body {
    balind::varactor_array_plan {rows 2}
} -returnCodes error -match glob -result {*rows = 2 is no multiple of 4*}

test rows-six "rows 6 with two interleaved halves is refused" -body {
    balind::varactor_array_plan {rows 6}
} -returnCodes error -match glob -result {*rows = 6 is no multiple of 4*}

test rows-garbled "rows abc is refused, naming rows" -body {
    balind::varactor_array_plan {rows abc}
} -returnCodes error -match glob -result {*rows must be a positive whole number, got 'abc'*}

test cols-zero "cols 0 is refused, naming cols" -body {
    balind::varactor_array_plan {cols 0}
} -returnCodes error -match glob -result {*cols must be a positive whole number, got '0'*}

# Check the refusals of the halves and the order
test halves-three "halves 3 is refused" -body {
    balind::varactor_array_plan {halves 3}
} -returnCodes error -match glob -result {*halves must be 1 or 2, got '3'*}

test interleave-garbled "an interleave other than rows or none is refused" -body {
    balind::varactor_array_plan {interleave cols}
} -returnCodes error -match glob -result {*interleave must be rows or none, got 'cols'*}

test interleave-none-one-half "interleave none with one half is refused" -body {
    balind::varactor_array_plan {interleave none halves 1 rows 2 nets {ga vp sa vdd}}
} -returnCodes error -match glob -result {*interleave none needs two halves*}

test order-unknown-half "an order that names a half the array does not have is refused" -body {
    balind::varactor_array_plan {order {A B B C}}
} -returnCodes error -match glob -result {*order 'A B B C' names a half 'C'*}

test order-one-half "an order with B in a one-half array is refused" -body {
    balind::varactor_array_plan {halves 1 rows 2 order {A B} nets {ga vp sa vdd}}
} -returnCodes error -match glob -result {*order 'A B' names a half 'B'*}

test order-unequal "an order that gives the halves unequal rows is refused" -body {
    balind::varactor_array_plan {order {A A B A}}
} -returnCodes error -match glob -result {*order 'A A B A' gives the halves unequal rows*}

test order-short "an order that does not give every row a half is refused" -body {
    balind::varactor_array_plan {order {A B A}}
} -returnCodes error -match glob -result {*order 'A B A' must give one half a row (4 rows)*}

# Check the refusals of the body and nets
test body-half-n "body half with kind n is refused" -body {
    balind::varactor_array_plan {kind n body half}
} -returnCodes error -match glob -result {*body half needs kind p*}

test body-garbled "a body that is not a net name is refused" -body {
    balind::varactor_array_plan {body 1x}
} -returnCodes error -match glob -result {*body '1x' is not a net name*}

test missing-net "nets without sb are refused, naming sb" -body {
    balind::varactor_array_plan {nets {ga ga sa sa gb gb}}
} -returnCodes error -match glob -result {*nets has no name for 'sb'*}

test garbled-number "w abc is refused, naming w" -body {
    balind::varactor_array_plan {w abc}
} -returnCodes error -match glob -result {*parameter 'w' must be a number, got 'abc'*}

test unknown-parameter "an unknown parameter is refused, naming it" -body {
    balind::varactor_array_plan {columns 2}
} -returnCodes error -match glob -result {*unknown parameter 'columns'*}

# Exit 1 on any failure
# Count the failures first, because cleanupTests resets the counts and does not set the exit code.
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
