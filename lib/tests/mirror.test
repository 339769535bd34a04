# Tests of the mirror plan

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. mirror.tcl]

# Report each test as it runs
configure -verbose {pass skip error}

# Spell the fingers left to right (D for a dummy)
proc letters {plan} {
    join [lmap f [lsort -real -index 0 [dict get $plan fingers]] {lindex $f 2}] ""
}

# Count one letter's fingers
proc finger_count {plan letter} {
    llength [lsearch -all -index 2 [dict get $plan fingers] $letter]
}

# List the strips' nets left to right
proc strip_nets {plan} {
    lmap s [lsort -real -index 0 [dict get $plan strips]] {lindex $s 1}
}

# Count the shapes on one layer
proc count_layer {plan layer} {
    llength [lsearch -all -index 0 [dict get $plan shapes] $layer]
}

# List the shapes on one layer
proc rects {plan layer} {
    lsearch -all -inline -index 0 [dict get $plan shapes] $layer
}

# Average one letter's finger x
proc centroid_x {plan letter} {
    set xs [lmap f [lsearch -all -inline -index 2 [dict get $plan fingers] $letter] {lindex $f 0}]
    expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}
}

# Find the finger pitch and the row centre from the fingers
proc finger_pitch {plan} {
    set xs [lsort -real [lmap f [dict get $plan fingers] {lindex $f 0}]]
    tcl::mathfunc::min {*}[lmap a [lrange $xs 0 end-1] b [lrange $xs 1 end] {expr {$b - $a}}]
}
proc row_centre {plan} {
    set xs [lsort -real [lmap f [dict get $plan fingers] {lindex $f 0}]]
    expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}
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
    set n [llength $rs]
    set up {}
    for {set i 0} {$i < $n} {incr i} { lappend up $i }
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $rs $i]
        set to [dict get $::joins [lindex $a 0]]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set b [lindex $rs $j]
            if {[lindex $b 0] in $to && [touch $a $b]} { lset up [root $up $i] [root $up $j] }
        }
    }
    set groups {}
    for {set i 0} {$i < $n} {incr i} { lappend groups [root $up $i] }

    # Name each group by the labels on it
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

# List each finger's gate net and each strip's net where they differ from the plan
# A dummy's gate must reach the net of the strip beside it.
proc wiring_faults {plan} {
    set wires [wiring $plan]
    set faults [net_faults $wires]
    set nets [dict get $plan params nets]
    set dc [expr {[dict get $plan params kind] eq "n" ? "ndc" : "pdc"}]
    set strips [lsort -real -index 0 [dict get $plan strips]]
    foreach s $strips {
        lassign $s x net
        set yc [lindex [lindex [dict get $plan fingers] 0] 1]
        set got [net_at $wires $dc $x $yc]
        if {$got ne $net} { lappend faults "strip at $x: $got, not $net" }
    }
    foreach f [dict get $plan fingers] {
        lassign $f x y letter
        set got [net_at $wires poly $x $y]
        if {$letter eq "D"} {
            set want [expr {$x < [row_centre $plan] ? [lindex $strips 0 1] : [lindex $strips end 1]}]
        } else {
            set want [dict get $nets $letter g]
        }
        if {$got ne $want} { lappend faults "gate $letter at $x: $got, not $want" }
    }
    return $faults
}

# Use these devices in the tests
set separate_sources {A {d da g g s sa} B {d db g g s sb}}
set separate_gates {A {d da g ga s s} B {d db g gb s s}}
set pload {A {d inp g vss s cm} B {d inn g vss s cm}}

# Check the finger letters and counts
test pattern-default "AABBBBAA gives one dummy at each end" -body {
    letters [balind::mirror_plan {}]
} -result DAABBBBAAD

test pattern-ratio "a 1:2 pattern ABBBBA keeps its letters, two fingers of A and four of B" -body {
    set p [balind::mirror_plan {pattern ABBBBA}]
    list [letters $p] [finger_count $p A] [finger_count $p B]
} -result {DABBBBAD 2 4}

test fingers-per-device "each device has as many fingers as the pattern has its letter" -body {
    set p [balind::mirror_plan {pattern ABBCCCC nets {A {d da g g s s} B {d db g g s s} C {d dc g g s s}}}]
    list [finger_count $p A] [finger_count $p B] [finger_count $p C] [finger_count $p D]
} -result {1 2 4 2}

test dummies-two "two dummies at each end" -body {
    letters [balind::mirror_plan {dummies 2}]
} -result DDAABBBBAADD

test dummies-none "no dummies leaves the bare pattern" -body {
    letters [balind::mirror_plan {dummies 0}]
} -result AABBBBAA

# Check the strips and islands
test strips-common-source "a common source shares every strip, in one island" -body {
    set p [balind::mirror_plan {}]
    list [strip_nets $p] [llength [dict get $p islands]]
} -result {{s s da s db s db s da s s} 1}

test strips-break "separate sources break the diffusion where A meets B" -body {
    set p [balind::mirror_plan [list pattern AB nets $separate_sources]]
    list [strip_nets $p] [llength [dict get $p islands]] [count_layer $p ndiff]
} -result {{sa sa da db sb sb} 2 2}

test islands-abba "ABBA with separate sources breaks twice" -body {
    set p [balind::mirror_plan [list pattern ABBA nets $separate_sources]]
    list [strip_nets $p] [llength [dict get $p islands]]
} -result {{sa sa da sb db sb da sa sa} 3}

# Check the symmetry of an even palindrome
test orient-palindrome "the fingers of an even palindrome turn as a mirror image" -body {
    set odd {}
    foreach pattern {AABBBBAA ABBBBA ABBA ABBAABBA} {
        foreach nets [list $separate_sources $separate_gates] {
            set p [balind::mirror_plan [list pattern $pattern nets $nets]]
            set o [dict get $p orient]
            set s [strip_nets $p]
            if {$o ne [lmap x [lreverse $o] {expr {1 - $x}}] || $s ne [lreverse $s]} { lappend odd $pattern }
        }
    }
    set odd
} -result {}

test centroid-symmetric "each device's centroid lies within half a finger pitch of the row centre" -body {
    set far {}
    foreach pattern {AABBBBAA ABBBBA ABBA BAAB} {
        foreach nets [list $separate_sources $separate_gates] {
            set p [balind::mirror_plan [list pattern $pattern nets $nets]]
            set half [expr {[finger_pitch $p] / 2.0}]
            foreach letter {A B} {
                if {abs([centroid_x $p $letter] - [row_centre $p]) > $half + 1e-9} { lappend far $pattern/$letter }
            }
        }
    }
    set far
} -result {}

# Check the gates and the wiring
test gate-buses-shared "one gate net gives one gate bus" -body {
    set p [balind::mirror_plan {}]
    set yrow [lindex [dict get $p fingers] 0 1]
    llength [lmap r [rects $p metal2] { if {[lindex $r 2] > $yrow} { set r } else continue }]
} -result 1

test gate-buses-separate "separate gates give one labelled gate bus each" -body {
    set p [balind::mirror_plan [list nets $separate_gates]]
    set yrow [lindex [dict get $p fingers] 0 1]
    set above [lmap r [rects $p metal2] { if {[lindex $r 2] > $yrow} { set r } else continue }]
    list [llength $above] [lsort [lmap l [dict get $p labels] { if {[lindex $l 3] > $yrow} { lindex $l 0 } else continue }]]
} -result {2 {ga gb}}

test wiring "every gate and strip reaches its own net's bus, with no opens or shorts" -body {
    set faults {}
    foreach given [list {} [list nets $separate_gates] [list pattern ABBA nets $separate_sources] \
        [list kind p pattern AB dummy_net vdd nets $pload] {w 0.15 l 5 kind p} \
        {pattern AB nets {A {d mirror g mirror s vdd} B {d vp g mirror s vdd}}}] {
        lappend faults {*}[wiring_faults [balind::mirror_plan $given]]
    }
    set faults
} -result {}

# Refuse D, the dummies' letter, as a device
test letter-d-device "a device lettered D is wired to its gate, or the pattern is refused" -body {
    set given {pattern AD dummies 0 nets {A {d da g ga s s} D {d dd g gd s s}}}
    if {[catch {balind::mirror_plan $given} msg]} { return [string match {*pattern*} $msg] }
    set f [lindex [lsort -real -index 0 [dict get $msg fingers]] 1]
    expr {[net_at [wiring $msg] poly [lindex $f 0] [lindex $f 1]] eq "gd"}
} -result 1

# Find the island under an x
proc island_at {plan x} {
    foreach is [dict get $plan islands] {
        if {$x > [lindex $is 0] && $x < [lindex $is 1]} { return $is }
    }
}

# Keep the items {x ...} that lie on an island
proc inside {island items} {
    lassign $island x0 x1
    lmap item $items { if {[lindex $item 0] > $x0 && [lindex $item 0] < $x1} { set item } else continue }
}

# Check the dummies on a net of their own
test dummy-net-islands "dummy_net puts the dummies on islands of their own, with every strip on that net" -body {
    set p [balind::mirror_plan [list kind p pattern AB dummy_net vdd nets $pload]]
    set alone 0
    foreach f [lsearch -all -inline -index 2 [dict get $p fingers] D] {
        set island [island_at $p [lindex $f 0]]
        set nets [lsort -unique [lmap s [inside $island [dict get $p strips]] {lindex $s 1}]]
        set letters [lsort -unique [lmap g [inside $island [dict get $p fingers]] {lindex $g 2}]]
        if {$nets eq "vdd" && $letters eq "D"} { incr alone }
    }
    list $alone [llength [dict get $p islands]] [strip_nets $p]
} -result {2 3 {vdd vdd inp cm inn vdd vdd}}

test dummy-net-shared "without dummy_net the dummies share the end strips" -body {
    set p [balind::mirror_plan [list kind p pattern AB nets $pload]]
    list [llength [dict get $p islands]] [strip_nets $p]
} -result {1 {inp inp cm inn inn}}

# Check the kind and the dogbone
test kind-p "a p mirror paints pdiff, pdc and an n-well" -body {
    set p [balind::mirror_plan {kind p}]
    list [expr {[count_layer $p pdiff] > 0}] [count_layer $p ndiff] [count_layer $p ndc] [count_layer $p nwell]
} -result {1 0 0 1}

test kind-n "an n mirror paints no n-well" -body {
    set p [balind::mirror_plan {}]
    list [expr {[count_layer $p ndiff] > 0}] [count_layer $p pdiff] [count_layer $p nwell]
} -result {1 0 0}

test dogbone "w 0.15 draws a 0.15 channel and a 0.30 square of diffusion at each strip" -body {
    set p [balind::mirror_plan {w 0.15 l 5 kind p}]
    set squares 0
    set channels 0
    foreach r [rects $p pdiff] {
        lassign $r - x0 y0 x1 y1
        if {abs($y1 - $y0 - 0.15) < 1e-6} { incr channels; continue }
        set xc [format %.3f [expr {($x0 + $x1) / 2.0}]]
        if {abs($x1 - $x0 - 0.30) < 1e-6 && abs($y1 - $y0 - 0.30) < 1e-6 \
            && [lsearch -exact -index 0 [dict get $p strips] $xc] >= 0} { incr squares }
    }
    list $channels [expr {$squares == [llength [dict get $p strips]]}]
} -result {1 1}

test dogbone-not-wide "w 0.30 holds its contacts and draws no dogbone" -body {
    set p [balind::mirror_plan {w 0.3}]
    expr {[count_layer $p ndiff] == [llength [dict get $p islands]]}
} -result 1

# Check the grid
test on-grid "every shape is on the 0.005 um grid" -body {
    set off 0
    foreach given {{} {w 0.15 l 5 kind p} {pattern ABBBBA dummies 2 dummy_net vb}} {
        foreach s [dict get [balind::mirror_plan $given] shapes] {
            foreach v [lrange $s 1 4] { if {abs($v / 0.005 - round($v / 0.005)) > 1e-6} { incr off } }
        }
    }
    set off
} -result 0

# Check the refusals of bad patterns and nets
test empty-pattern "an empty pattern is refused, naming it" -body {
    balind::mirror_plan {pattern {}}
} -returnCodes error -match glob -result {*parameter 'pattern' has no value*}

test lower-case-pattern "a lower-case pattern is refused, naming it" -body {
    balind::mirror_plan {pattern aabb}
} -returnCodes error -match glob -result {*pattern 'aabb' must be one or more capital letters*}

test garbled-pattern "a pattern with other characters is refused, naming it" -body {
    balind::mirror_plan {pattern A-B1}
} -returnCodes error -match glob -result {*pattern 'A-B1' must be one or more capital letters*}

test letter-without-device "a letter with no device in nets is refused" -body {
    balind::mirror_plan {pattern ABC}
} -returnCodes error -match glob -result {*letter C of pattern 'ABC' has no device in nets*}

test device-without-finger "a device with no finger in the pattern is refused" -body {
    balind::mirror_plan {pattern AAAA}
} -returnCodes error -match glob -result {*device B has no finger in pattern 'AAAA'*}

test device-without-drain "a device without a drain net is refused" -body {
    balind::mirror_plan {pattern A nets {A {g g s s}}}
} -returnCodes error -match glob -result {*device A has no net name for 'd'*}

test device-without-gate "a device without a gate net is refused" -body {
    balind::mirror_plan {pattern A nets {A {d da s s}}}
} -returnCodes error -match glob -result {*device A has no net name for 'g'*}

test device-without-source "a device without a source net is refused" -body {
    balind::mirror_plan {pattern A nets {A {d da g g}}}
} -returnCodes error -match glob -result {*device A has no net name for 's'*}

test garbled-nets "nets that are not a dict are refused" -body {
    balind::mirror_plan {nets {A {d da g g s s} B}}
} -returnCodes error -match glob -result {*nets must be a dict*}

test garbled-dummy-net "a dummy_net that is not a net name is refused" -body {
    balind::mirror_plan {dummy_net 1x}
} -returnCodes error -match glob -result {*dummy_net must be share or a net name*}

# Check the limits of the sizes and counts
test gate-length-under-rule "l 0.125, just under Gat.a, is refused, naming the rule" -body {
    balind::mirror_plan {l 0.125}
} -returnCodes error -match glob -result {*l = 0.125 is under rule Gat.a*}

test gate-length-at-rule "l 0.13, at Gat.a, is drawn" -body {
    letters [balind::mirror_plan {l 0.13}]
} -result DAABBBBAAD

test width-under-rule "w 0.145, just under Act.a, is refused, naming the rule" -body {
    balind::mirror_plan {w 0.145}
} -returnCodes error -match glob -result {*w = 0.145 is under rule Act.a*}

test width-off-grid "a width off the 5 nm grid is refused" -body {
    balind::mirror_plan {w 2.002}
} -returnCodes error -match glob -result {*w = 2.002 is not on the 0.005 um grid*}

test dummies-too-many "dummies 5 is refused" -body {
    balind::mirror_plan {dummies 5}
} -returnCodes error -match glob -result {*dummies must be a whole number from 0 to 4, got '5'*}

test garbled-number "w abc is refused, naming w" -body {
    balind::mirror_plan {w abc}
} -returnCodes error -match glob -result {*parameter 'w' must be a number, got 'abc'*}

test unknown-parameter "an unknown parameter is refused, naming it" -body {
    balind::mirror_plan {fingers 8}
} -returnCodes error -match glob -result {*unknown parameter 'fingers'*}

test bus-under-rule "wbus 0.285, just under V1.a + 2 M2.c1, is refused" -body {
    balind::mirror_plan {wbus 0.285}
} -returnCodes error -match glob -result {*wbus = 0.285 is under V1.a + 2 M2.c1*}

test bus-at-rule "wbus 0.29 is drawn" -body {
    letters [balind::mirror_plan {wbus 0.29}]
} -result DAABBBBAAD

test garbled-kind "a kind other than n or p is refused" -body {
    balind::mirror_plan {kind q}
} -returnCodes error -match glob -result {*kind must be n or p, got 'q'*}

# Exit 1 on any failure
# Count the failures first, because cleanupTests resets the counts and does not set the exit code.
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
