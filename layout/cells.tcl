# Primitive cells of balind

source [file join [file dirname [info script]] .. lib quad_cc.tcl]
source [file join [file dirname [info script]] .. lib mirror.tcl]
source [file join [file dirname [info script]] .. lib varactor_array.tcl]
source [file join [file dirname [info script]] .. lib guard_ring.tcl]

# List the cells
# Each entry gives the name, the primitive and its parameters, the ring kind, the ring net and the ports
# in the schematic's order. The sizes are those of cells/active_inductor.spice.
set balind_cells {
    quad_m12 quad_cc {kind n w 4.0 l 0.13 nf 6 rows {AB BA} common_source 0 cross 0
        nets {da inp db inn ga g1 gb g2 sa s1 sb s2}} p vss {inp inn g1 g2 s1 s2 vss}
    quad_m34 quad_cc {kind n w 4.0 l 0.13 nf 14 rows {AB BA} common_source 1 cross 0
        nets {da s1 db s2 ga g3 gb g4 sa vss sb vss}} p vss {s1 s2 g3 g4 vss}
    quad_ota quad_cc {kind n w 2.0 l 0.5 nf 2 rows ABBA common_source 1 cross 0
        nets {da mirror db vp ga cm_shift gb vl_shift sa tail sb tail}} p vss {mirror vp cm_shift vl_shift tail vss}
    mirror_ms mirror {kind p w 4.0 l 0.13 pattern AABBAABBAABBBBAABBAA
        nets {A {d inp g vp s vdd} B {d inn g vp s vdd}}} n vdd {inp inn vp vdd}
    mirror_load mirror {kind p w 2.0 l 0.5 pattern AB
        nets {A {d mirror g mirror s vdd} B {d vp g mirror s vdd}}} n vdd {mirror vp vdd}
    mirror_rs mirror {kind p w 0.15 l 5.0 pattern AB dummy_net vdd
        nets {A {d inp g vss s cm} B {d inn g vss s cm}}} n vdd {inp inn cm vss vdd}
    mirror_rd mirror {kind p w 3.0 l 0.5 pattern ABBA dummy_net vdd
        nets {A {d inp g vb3 s dmid} B {d inn g vb3 s dmid}}} n vdd {inp inn dmid vb3 vdd}
    mirror_rg mirror {kind p w 0.15 l 10.0 pattern AB dummy_net vg
        nets {A {d g1 g vss s vg} B {d g2 g vss s vg}}} n vg {g1 g2 vg vss}
    mirror_rb mirror {kind n w 1.0 l 1.0 pattern AB dummy_net vss
        nets {A {d g3 g vb3 s vb3} B {d g4 g vb3 s vb3}}} p vss {g3 g4 vb3 vss}
    mirror_m1r mirror {kind n w 4.0 l 0.13 pattern AAAAAA
        nets {A {d vdd g vg s vb3}}} p vss {vdd vg vb3 vss}
    mirror_m3r mirror {kind n w 3.0 l 0.13 pattern AAA
        nets {A {d vb3 g vb3 s vss}}} p vss {vb3 vss}
    mirror_fa mirror {kind n w 16.0 l 0.13 pattern A
        nets {A {d vdd g cm s cm_shift}}} p vss {vdd cm cm_shift vss}
    mirror_fb mirror {kind n w 16.0 l 4.0 pattern A
        nets {A {d vdd g vl s vl_shift}}} p vss {vdd vl vl_shift vss}
    mirror_sink mirror {kind n w 2.0 l 0.7 pattern AB
        nets {A {d cm_shift g vb3 s vss} B {d vl_shift g vb3 s vss}}} p vss {cm_shift vl_shift vb3 vss}
    mirror_tail mirror {kind n w 4.0 l 0.5 pattern A
        nets {A {d tail g vb3 s vss}}} p vss {tail vb3 vss}
    var_cv varactor_array {kind n w 2.5 l 1.0 rows 4 cols 2
        nets {ga vctrl sa s1 gb vctrl sb s2}} p vss {s1 s2 vctrl vss}
    var_cc varactor_array {kind p w 12.0 l 4.0 rows 1 cols 2 body half interleave none
        nets {ga inn sa g1 gb inp sb g2}} p vss {g1 g2 inp inn vss}
    var_cb varactor_array {kind p w 32.0 l 3.0 rows 1 cols 2 body half interleave none
        nets {ga g3 sa s2 gb g4 sb s1}} p vss {s1 s2 g3 g4 vss}
    var_cp varactor_array {kind p w 10.0 l 2.0 rows 2 cols 2 halves 1 body vdd
        nets {ga vp sa vdd}} n vdd {vp vdd}
}

# Plan one cell's core, ring and port labels
proc balind_cell_plan {name prim qp rkind rnet ports} {
    if {$prim ni {quad_cc mirror varactor_array}} { error "unknown primitive '$prim'" }
    set qp [dict merge $qp [list name ${name}_core]]
    set qplan [balind::${prim}_plan $qp]
    set rp [list name ${name}_ring kind $rkind box [dict get $qplan bbox] net $rnet]
    set rplan [balind::guard_ring_plan $rp]

    # Refuse a port that no bus or ring carries
    set labs [concat [dict get $qplan labels] [dict get $rplan labels]]
    foreach port $ports {
        if {[lsearch -exact -index 0 $labs $port] < 0} { error "port '$port' of $name is on no bus or ring" }
    }
    return [dict create prim $prim qp $qp qplan $qplan rp $rp rplan $rplan labs $labs]
}

# Build one cell
proc balind_cell {name prim qp rkind rnet ports} {
    set plan [balind_cell_plan $name $prim $qp $rkind $rnet $ports]
    dict with plan {}

    # Place the core inside its ring
    set core [balind::$prim $qp]
    set ring [balind::guard_ring $rp]
    load ${name}_hier -silent
    getcell $core child 0 0 parent 0 0
    getcell $ring child 0 0 parent 0 0

    # Tie the core to the ring
    # The labelled bus of the ring's net runs on in metal2 at both sides and drops a via1 onto a metal1 tab
    # on the ring's inner edge, clear of the ring's contact row.
    lassign [dict get $rplan inner] ix0 iy0 ix1 iy1
    set wr [dict get $rplan params width]
    set wbus [dict get $qplan params wbus]
    foreach lab [dict get $qplan labels] {
        lassign $lab text layer lx0 ly0 lx1 ly1
        if {$text ne $rnet} continue
        set y [expr {($ly0 + $ly1) / 2.0}]
        set x [expr {($lx0 + $lx1) / 2.0}]
        set hp [expr {([balind::rule V1.a] + 2 * [balind::rule V1.c]) / 2.0}]
        foreach xv [list [expr {$ix0 + $hp}] [expr {$ix1 - $hp}]] {
            foreach s [balind::via 1 $xv $y] { lassign $s l x0 y0 x1 y1; box $x0 $y0 $x1 $y1; paint $l }
            box [balind::snap [expr {min($xv, $x) - $hp}]] [balind::snap [expr {$y - $wbus / 2.0}]] \
                [balind::snap [expr {max($xv, $x) + $hp}]] [balind::snap [expr {$y + $wbus / 2.0}]]
            paint metal2
        }
    }

    # Flatten the cell and label its ports
    # The flattening drops the labels of the core and the ring, so the ports are labelled again
    # on their metal.
    select top cell
    flatten -nolabels $name
    load $name
    set i 1
    foreach port $ports {
        lassign [lindex $labs [lsearch -exact -index 0 $labs $port]] text layer x0 y0 x1 y1
        box $x0 $y0 $x1 $y1
        label $text c $layer
        port make $i
        incr i
    }
    select clear

    # Save the cell and write its GDS
    save $name
    gds write [file join .. gds $name.gds]
    return $name
}

# Check every cell before drawing any
# A bad parameter or port then writes nothing. BALIND_CELLS, if set, names the cells to build.
set only [expr {[info exists ::env(BALIND_CELLS)] ? $::env(BALIND_CELLS) : ""}]
foreach {name prim qp rkind rnet ports} $balind_cells {
    if {$only ne "" && $name ni $only} continue
    if {[catch {balind_cell_plan $name $prim $qp $rkind $rnet $ports} err]} {
        puts stderr "layout/cells.tcl: $name: $err"
        exit 1
    }
}

# Build each cell and report its DRC count
# The build folders are made under the current folder, so Magic must run from the project root.
file mkdir build/mag build/gds
cd build/mag
foreach {name prim qp rkind rnet ports} $balind_cells {
    if {$only ne "" && $name ni $only} continue
    if {[catch {balind_cell $name $prim $qp $rkind $rnet $ports} err]} {
        puts stderr "layout/cells.tcl: $name: $err"
        exit 1
    }
    load $name
    select top cell
    drc check
    drc catchup
    puts "magic_drc_count $name = [drc list count total]"
}

# Report the end of the build
# make layout ignores Magic's exit code and looks for this line instead.
puts "LAYOUT BUILT"
quit -noprompt
