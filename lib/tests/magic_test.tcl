# Tests of the generators in Magic

# Give tcltest no command-line options
set argv {}
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. quad_cc.tcl]
source [file join [file dirname [info script]] .. guard_ring.tcl]
source [file join [file dirname [info script]] .. mirror.tcl]
source [file join [file dirname [info script]] .. varactor_array.tcl]

# Work in a fresh build/tcltest
# Run Magic from the project root, because this folder is taken from the current one.
set tmp [file join [pwd] build tcltest]
file delete -force $tmp
file mkdir $tmp
cd $tmp

# Count Magic's DRC errors in a cell
proc drc_count {cell} {
    load $cell
    select top cell
    drc check
    drc catchup
    return [drc list count total]
}

# Check that the drawn cells are clean
test quad-drc "the default quad is clean in Magic's rules" -body {
    drc_count [balind::quad_cc {name t_quad}]
} -result 0

test pquad-drc "a p quad with its n ring is clean in Magic's rules" -body {
    set q [balind::quad_cc_plan {name t_pq kind p w 3.0 nf 4 rows ABBA common_source 1}]
    balind::quad_cc {name t_pq kind p w 3.0 nf 4 rows ABBA common_source 1}
    balind::guard_ring [list name t_pr kind n box [dict get $q bbox]]
    load t_ptop -silent
    getcell t_pq child 0 0 parent 0 0
    getcell t_pr child 0 0 parent 0 0
    drc_count t_ptop
} -result 0

# Check that bad parameters are refused and paint nothing
test bad-quad-nothing-painted "a gate under Gat.a: error, no cell, no file" -body {
    set code [catch {balind::quad_cc {name t_bad l 0.12}} msg]
    list $code [string match {*Gat.a*} $msg] [lsearch -exact [cellname list allcells] t_bad] [glob -nocomplain -directory $tmp t_bad*]
} -result {1 1 -1 {}}

test bad-ring-nothing-painted "a ring with a garbled box: error, no cell" -body {
    set code [catch {balind::guard_ring {name t_badring box {0 0 x 1}}} msg]
    list $code [lsearch -exact [cellname list allcells] t_badring]
} -result {1 -1}

test emit-twice "a cell name used twice is refused" -body {
    balind::quad_cc {name t_quad}
} -returnCodes error -match glob -result {*exists already*}

# Check that the mirrors and the array are clean
test mirror-drc "the default mirror is clean in Magic's rules" -body {
    drc_count [balind::mirror {name t_mirror}]
} -result 0

test pmirror-dummy-net-drc "a p mirror with its dummies on vdd is clean in Magic's rules" -body {
    drc_count [balind::mirror {name t_pmirror kind p pattern AB dummy_net vdd
        nets {A {d inp g vss s cm} B {d inn g vss s cm}}}]
} -result 0

test dogbone-drc "a dogbone mirror of w 0.15 and l 5 is clean in Magic's rules" -body {
    drc_count [balind::mirror {name t_dogbone w 0.15 l 5 kind p}]
} -result 0

test varactor-half-drc "a p varactor array with split wells is clean in Magic's rules" -body {
    drc_count [balind::varactor_array {name t_varactor kind p body half}]
} -result 0

# Check that bad mirrors and arrays paint nothing
test bad-mirror-nothing-painted "a garbled pattern: error, no cell" -body {
    set code [catch {balind::mirror {name t_badmirror pattern aabb}} msg]
    list $code [string match {*pattern*} $msg] [lsearch -exact [cellname list allcells] t_badmirror]
} -result {1 1 -1}

test bad-varactor-nothing-painted "rows 2 in ABBA order: error, no cell" -body {
    set code [catch {balind::varactor_array {name t_badvaractor rows 2}} msg]
    list $code [string match {*rows*} $msg] [lsearch -exact [cellname list allcells] t_badvaractor]
} -result {1 1 -1}

# Clean up and print the verdict
# make tcltest ignores Magic's exit code and looks for MAGIC TESTS PASS instead.
set failed $::tcltest::numTests(Failed)
cleanupTests
cd [file join $tmp .. ..]
file delete -force $tmp
if {$failed > 0} {
    puts "MAGIC TESTS FAIL"
    exit 1
}
puts "MAGIC TESTS PASS"
quit -noprompt
