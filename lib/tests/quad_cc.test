# Tests of the quad_cc plan

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. quad_cc.tcl]

# Spell one row's fingers left to right (D for a dummy)
proc row_letters {plan row} {
    set fs [lsort -real -index 0 [lsearch -all -inline -index 3 [dict get $plan fingers] $row]]
    return [join [lmap f $fs {lindex $f 2}] ""]
}

# Average one device's finger centres
proc centroid {plan dev} {
    set fs [lsearch -all -inline -index 2 [dict get $plan fingers] $dev]
    set sx 0.0; set sy 0.0
    foreach f $fs { set sx [expr {$sx + [lindex $f 0]}]; set sy [expr {$sy + [lindex $f 1]}] }
    return [list [expr {$sx / [llength $fs]}] [expr {$sy / [llength $fs]}]]
}

# Count the shapes on one layer
proc count_layer {plan layer} {
    return [llength [lsearch -all -index 0 [dict get $plan shapes] $layer]]
}

# Check the finger patterns and counts
test pattern-2row "ABBA over BAAB with two fingers a group and end dummies" -body {
    set p [balind::quad_cc_plan {}]
    list [row_letters $p 0] [row_letters $p 1]
} -result {DAABBBBAAD DBBAAAABBD}

test pattern-1row "one row ABBA, four fingers a device" -body {
    row_letters [balind::quad_cc_plan {rows ABBA nf 4}] 0
} -result {DAABBBBAAD}

test dummies-two "two dummies at each row end" -body {
    row_letters [balind::quad_cc_plan {dummies 2}] 0
} -result {DDAABBBBAADD}

test dummies-count "dummy count is 2 x dummies x rows" -body {
    set p [balind::quad_cc_plan {dummies 1}]
    llength [lsearch -all -index 2 [dict get $p fingers] D]
} -result 4

test fingers-count "nf fingers a device" -body {
    set p [balind::quad_cc_plan {nf 16}]
    list [llength [lsearch -all -index 2 [dict get $p fingers] A]] [llength [lsearch -all -index 2 [dict get $p fingers] B]]
} -result {16 16}

# Check the centroids
test centroid "centroids of A and B coincide within one grid step" -body {
    set p [balind::quad_cc_plan {}]
    lassign [centroid $p A] ax ay
    lassign [centroid $p B] bx by
    expr {abs($ax - $bx) <= 0.005 && abs($ay - $by) <= 0.005}
} -result 1

test centroid-pload "centroids coincide in the one-row p quad" -body {
    set p [balind::quad_cc_plan {kind p w 3.0 nf 4 rows ABBA common_source 1}]
    lassign [centroid $p A] ax ay
    lassign [centroid $p B] bx by
    expr {abs($ax - $bx) <= 0.005 && abs($ay - $by) <= 0.005}
} -result 1

# Check the islands, the n-well and the verticals
test islands-separate "separate sources: diffusion breaks where A meets B (3 islands a row)" -body {
    count_layer [balind::quad_cc_plan {}] ndiff
} -result 6

test islands-common "common source: one island a row" -body {
    count_layer [balind::quad_cc_plan {common_source 1}] ndiff
} -result 2

test kind-p "a p quad paints pdiff and an n-well" -body {
    set p [balind::quad_cc_plan {kind p w 3.0 nf 4 rows ABBA common_source 1}]
    list [count_layer $p pdiff] [count_layer $p ndiff] [count_layer $p nwell]
} -result {1 0 1}

test cross-verticals "cross-coupling adds via2 from each drain to the other gate" -body {
    set a [count_layer [balind::quad_cc_plan {common_source 1}] via2]
    set b [count_layer [balind::quad_cc_plan {common_source 1 cross 1}] via2]
    expr {$b - $a}
} -result 4

# Check the grid
test on-grid "every shape is on the 0.005 um grid" -body {
    set off 0
    foreach s [dict get [balind::quad_cc_plan {}] shapes] {
        foreach v [lrange $s 1 4] { if {abs($v / 0.005 - round($v / 0.005)) > 1e-6} { incr off } }
    }
    set off
} -result 0

# Check the limits of the parameters
test gate-length-under-rule "a gate length just under Gat.a is refused, naming the rule" -body {
    balind::quad_cc_plan {l 0.125}
} -returnCodes error -match glob -result {*l = 0.125 is under rule Gat.a*}

test gate-length-at-rule "a gate length at Gat.a is drawn" -body {
    llength [dict get [balind::quad_cc_plan {l 0.13}] fingers]
} -result 20

test finger-width-under "a finger too narrow for its contacts is refused, naming the rules" -body {
    balind::quad_cc_plan {w 0.295}
} -returnCodes error -match glob -result {*w = 0.295 is under Cnt.a + 2 Cnt.c*}

test finger-width-at "a finger just wide enough for its contacts is drawn" -body {
    llength [dict get [balind::quad_cc_plan {w 0.3}] fingers]
} -result 20

test off-grid "a width off the grid is refused" -body {
    balind::quad_cc_plan {w 6.002}
} -returnCodes error -match glob -result {*w = 6.002 is not on the 0.005 um grid*}

test odd-groups "nf that does not split into even groups is refused" -body {
    balind::quad_cc_plan {nf 6}
} -returnCodes error -match glob -result {*nf = 6 must split into 4 equal groups*}

test unequal-rows "rows with A and B unequally often are refused" -body {
    balind::quad_cc_plan {rows {ABBA BAAA}}
} -returnCodes error -match glob -result {*must hold A and B equally often*}

# Check the refusals of garbled parameters
test missing-value "a parameter without a value is refused" -body {
    balind::quad_cc_plan {w}
} -returnCodes error -match glob -result {*must be a dict*}

test empty-value "an empty parameter is refused, naming it" -body {
    balind::quad_cc_plan {w {}}
} -returnCodes error -match glob -result {*parameter 'w' has no value*}

test garbled-number "a garbled number is refused, naming it" -body {
    balind::quad_cc_plan {l 0.1x3}
} -returnCodes error -match glob -result {*parameter 'l' must be a number, got '0.1x3'*}

test unknown-parameter "an unknown parameter is refused, naming it" -body {
    balind::quad_cc_plan {width 6}
} -returnCodes error -match glob -result {*unknown parameter 'width'*}

test garbled-kind "a kind other than n or p is refused" -body {
    balind::quad_cc_plan {kind q}
} -returnCodes error -match glob -result {*kind must be n or p*}

test garbled-pattern "a row pattern with other letters is refused" -body {
    balind::quad_cc_plan {rows {ABCA}}
} -returnCodes error -match glob -result {*may hold only the letters A and B*}

test missing-net "nets without a drain name are refused" -body {
    balind::quad_cc_plan {nets {db x ga x gb x sa x sb x}}
} -returnCodes error -match glob -result {*nets has no name for 'da'*}

test unknown-rule "an unknown rule name is an error that names it" -body {
    balind::rule Gat.zz
} -returnCodes error -match glob -result {*no rule named 'Gat.zz'*}

# Exit 1 on any failure
# Count the failures first, because cleanupTests resets the counts and does not set the exit code.
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
