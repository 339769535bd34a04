# layout/cells.tcl: the signed-off primitive cells of balind at their provisional sizes: each a quad_cc
# inside its guard ring, ports labelled on metal in the top cell. Reads lib/*.tcl; writes build/mag/*.mag
# and build/gds/*.gds. Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/cells.tcl

source [file join [file dirname [info script]] .. lib quad_cc.tcl]
source [file join [file dirname [info script]] .. lib guard_ring.tcl]

# name, quad parameters, ring kind, ring net, port order (the schematic's).
set balind_cells {
    quad_m12 {kind n w 6.0 l 0.13 nf 8 rows {ABBA BAAB} common_source 0 cross 0
              nets {da inp db inn ga g1 gb g2 sa s1 sb s2}} p vss {inp inn g1 g2 s1 s2 vss}
    quad_m34 {kind n w 6.0 l 0.13 nf 8 rows {ABBA BAAB} common_source 1 cross 1
              nets {da s1 db s2 ga s2 gb s1 sa vss sb vss}} p vss {s1 s2 vss}
    quad_pload {kind p w 3.0 l 0.13 nf 4 rows {ABBA} common_source 1 cross 0
              nets {da inp db inn ga gp1 gb gp2 sa vdd sb vdd}} n vdd {inp inn gp1 gp2 vdd}
}

# The plans of one cell (quad core and ring around it) and its port labels; stops on a bad parameter or a
# port that no bus or ring carries.
proc balind_cell_plan {name qp rkind rnet ports} {
    set qp [dict merge $qp [list name ${name}_core]]
    set qplan [balind::quad_cc_plan $qp]
    set rp [list name ${name}_ring kind $rkind box [dict get $qplan bbox] net $rnet]
    set rplan [balind::guard_ring_plan $rp]
    set labs [concat [dict get $qplan labels] [dict get $rplan labels]]
    foreach port $ports {
        if {[lsearch -exact -index 0 $labs $port] < 0} { error "port '$port' of $name is on no bus or ring" }
    }
    return [dict create qp $qp qplan $qplan rp $rp rplan $rplan labs $labs]
}

# Build one cell: quad core, ring around it, the core's buses of the ring's net tied to the ring; then the
# whole is flattened into the named cell, and its ports are labelled there on their metal.
proc balind_cell {name qp rkind rnet ports} {
    set plan [balind_cell_plan $name $qp $rkind $rnet $ports]
    dict with plan {}
    set core [balind::quad_cc $qp]
    set ring [balind::guard_ring $rp]
    load ${name}_hier -silent
    getcell $core child 0 0 parent 0 0
    getcell $ring child 0 0 parent 0 0
    # Buses of the ring's net run on in metal2 to the ring on both sides and drop a via1 onto a metal1 tab
    # on the ring's inner edge (not onto its contact row).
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
    save $name
    gds write [file join .. gds $name.gds]
    return $name
}

# Check every cell's parameters and ports before anything is drawn, so that a bad one writes nothing.
set only [expr {[info exists ::env(BALIND_CELLS)] ? $::env(BALIND_CELLS) : ""}]
foreach {name qp rkind rnet ports} $balind_cells {
    if {$only ne "" && $name ni $only} continue
    if {[catch {balind_cell_plan $name $qp $rkind $rnet $ports} err]} {
        puts stderr "layout/cells.tcl: $name: $err"
        exit 1
    }
}

file mkdir build/mag build/gds
cd build/mag
foreach {name qp rkind rnet ports} $balind_cells {
    if {$only ne "" && $name ni $only} continue
    if {[catch {balind_cell $name $qp $rkind $rnet $ports} err]} {
        puts stderr "layout/cells.tcl: $name: $err"
        exit 1
    }
    load $name
    select top cell
    drc check
    drc catchup
    puts "magic_drc_count $name = [drc list count total]"
}
puts "LAYOUT BUILT"
quit -noprompt
