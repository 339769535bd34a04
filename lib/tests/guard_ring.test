# Tests of the guard_ring plan

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. guard_ring.tcl]

# List the shapes on a layer and find their area
proc rects {plan layer} { lsearch -all -inline -index 0 [dict get $plan shapes] $layer }
proc area {r} { lassign $r l x0 y0 x1 y1; expr {($x1 - $x0) * ($y1 - $y0)} }

# Test that a layer's four sides tile the ring
# It returns 1 when the sides do not overlap and their areas add up to the area between the
# outer and inner box.
proc closed {plan layer} {
    set rs [rects $plan $layer]
    if {[llength $rs] != 4} { return 0 }
    lassign [dict get $plan outer] ox0 oy0 ox1 oy1
    lassign [dict get $plan inner] ix0 iy0 ix1 iy1
    set want [expr {($ox1 - $ox0) * ($oy1 - $oy0) - ($ix1 - $ix0) * ($iy1 - $iy0)}]
    set sum 0.0
    foreach r $rs { set sum [expr {$sum + [area $r]}] }
    foreach a $rs {
        foreach b $rs {
            if {$a eq $b} continue
            lassign $a - ax0 ay0 ax1 ay1
            lassign $b - bx0 by0 bx1 by1
            if {$ax0 < $bx1 - 1e-9 && $bx0 < $ax1 - 1e-9 && $ay0 < $by1 - 1e-9 && $by0 < $ay1 - 1e-9} { return 0 }
        }
    }
    expr {abs($sum - $want) < 1e-6}
}

# Use one box for every test
set box {0 0 10 6}

# Check that the ring is closed
test closed-p "a p ring: tie diffusion and metal1 are closed loops" -body {
    set p [balind::guard_ring_plan [list box $box]]
    list [closed $p psd] [closed $p metal1]
} -result {1 1}

test closed-n "an n ring: closed, in an n-well that covers it by NW.e" -body {
    set p [balind::guard_ring_plan [list box $box kind n]]
    lassign [lindex [rects $p nwell] 0] - x0 y0 x1 y1
    lassign [dict get $p outer] ox0 oy0 ox1 oy1
    list [closed $p nsd] [expr {abs($ox0 - $x0 - 0.24) < 1e-9 && abs($y1 - $oy1 - 0.24) < 1e-9}]
} -result {1 1}

# List the contacts of one side (bottom, top, left or right) along it
proc side_cuts {plan side} {
    lassign [dict get $plan outer] ox0 oy0 ox1 oy1
    set h [expr {[dict get $plan params width] / 2.0}]
    set out {}
    foreach r [rects $plan psc] {
        lassign $r - x0 y0 x1 y1
        set cx [expr {($x0 + $x1) / 2.0}]
        set cy [expr {($y0 + $y1) / 2.0}]
        switch $side {
            bottom { if {abs($cy - $oy0 - $h) < 1e-6} { lappend out $cx } }
            top    { if {abs($oy1 - $cy - $h) < 1e-6} { lappend out $cx } }
            left   { if {abs($cx - $ox0 - $h) < 1e-6} { lappend out $cy } }
            right  { if {abs($ox1 - $cx - $h) < 1e-6} { lappend out $cy } }
        }
    }
    lsort -real $out
}

# Check the contacts
test contacted "contacts run corner to corner on every side, spaced within Cnt.b and Cnt.b1" -body {
    set p [balind::guard_ring_plan [list box $box]]
    lassign [dict get $p outer] ox0 oy0 ox1 oy1
    set bad 0
    foreach side {bottom top left right} {
        set cs [side_cuts $p $side]
        set lo [expr {$side in {bottom top} ? $ox0 : $oy0}]
        set hi [expr {$side in {bottom top} ? $ox1 : $oy1}]
        if {abs([lindex $cs 0] - $lo - 0.15) > 1e-6 || abs($hi - [lindex $cs end] - 0.15) > 1e-6} { incr bad }
        foreach c0 [lrange $cs 0 end-1] c1 [lrange $cs 1 end] {
            set space [expr {$c1 - $c0 - 0.16}]
            if {$space < 0.18 - 1e-6 || $space > 0.20 + 1e-6} { incr bad }
        }
    }
    set bad
} -result 0

test contact-size "every contact is one Cnt.a square" -body {
    set odd 0
    foreach r [rects [balind::guard_ring_plan [list box $box]] psc] {
        lassign $r - x0 y0 x1 y1
        if {abs($x1 - $x0 - 0.16) > 1e-6 || abs($y1 - $y0 - 0.16) > 1e-6} { incr odd }
    }
    set odd
} -result 0

# Measure the clearance from the box to the ring on each side
proc clearances {plan box} {
    lassign $box x0 y0 x1 y1
    lassign [dict get $plan inner] ix0 iy0 ix1 iy1
    list [expr {$x0 - $ix0}] [expr {$y0 - $iy0}] [expr {$ix1 - $x1}] [expr {$iy1 - $y1}]
}

# Check the clearance and the label
test clearance "the ring stands at least space from the box, and less than one contact pitch more" -body {
    set p [balind::guard_ring_plan [list box $box space 0.5]]
    set bad 0
    foreach c [clearances $p $box] { if {$c < 0.5 - 1e-6 || $c >= 0.5 + 0.35} { incr bad } }
    set bad
} -result 0

test clearance-symmetric "the growth is shared by both sides within one grid step" -body {
    set p [balind::guard_ring_plan [list box $box space 0.5]]
    lassign [clearances $p $box] l b r t
    list [expr {abs($r - $l) <= 0.005 + 1e-9}] [expr {abs($t - $b) <= 0.005 + 1e-9}]
} -result {1 1}

test label "the ring's net is labelled on its metal1" -body {
    lindex [dict get [balind::guard_ring_plan [list box $box kind n]] labels] 0 0
} -result vdd

# Check the refusals
test space-under-rule "a clearance just under M1.b is refused, naming the rule" -body {
    balind::guard_ring_plan [list box $box space 0.175]
} -returnCodes error -match glob -result {*space = 0.175 is under rule M1.b*}

test space-at-rule "a clearance of Act.b (above M1.b) is drawn" -body {
    set p [balind::guard_ring_plan [list box $box space 0.21]]
    expr {[lindex [clearances $p $box] 0] >= 0.21 - 1e-6}
} -result 1

test width-under "a ring too narrow for its contacts is refused" -body {
    balind::guard_ring_plan [list box $box width 0.295]
} -returnCodes error -match glob -result {*width = 0.295 is under Cnt.a + 2 Cnt.c*}

test missing-box "a ring without a box is refused, naming it" -body {
    balind::guard_ring_plan {kind p}
} -returnCodes error -match glob -result {*parameter 'box' has no value*}

test garbled-box "a box that is not four numbers is refused" -body {
    balind::guard_ring_plan {box {0 0 a 6}}
} -returnCodes error -match glob -result {*box must hold four numbers*}

test short-box "a box of three numbers is refused" -body {
    balind::guard_ring_plan {box {0 0 6}}
} -returnCodes error -match glob -result {*box must be {x0 y0 x1 y1}*}

test empty-box "an empty box is refused" -body {
    balind::guard_ring_plan {box {5 0 5 6}}
} -returnCodes error -match glob -result {*is empty*}

test garbled-kind "a kind other than p or n is refused" -body {
    balind::guard_ring_plan [list box $box kind x]
} -returnCodes error -match glob -result {*kind must be p or n*}

# Exit 1 on any failure
# Count the failures first, because cleanupTests resets the counts and does not set the exit code.
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
