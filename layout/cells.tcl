# Primitive cells of balind

source [file join [file dirname [info script]] .. lib quad_cc.tcl]
source [file join [file dirname [info script]] .. lib guard_ring.tcl]

# List the cells
# Each entry gives the name, the quad parameters, the ring kind, the ring net and the ports in the
# schematic's order. The sizes are provisional.
set balind_cells {
    quad_m12 {kind n w 6.0 l 0.13 nf 8 rows {ABBA BAAB} common_source 0 cross 0
              nets {da inp db inn ga g1 gb g2 sa s1 sb s2}} p vss {inp inn g1 g2 s1 s2 vss}
    quad_m34 {kind n w 6.0 l 0.13 nf 8 rows {ABBA BAAB} common_source 1 cross 1
              nets {da s1 db s2 ga s2 gb s1 sa vss sb vss}} p vss {s1 s2 vss}
    quad_pload {kind p w 3.0 l 0.13 nf 4 rows {ABBA} common_source 1 cross 0
              nets {da inp db inn ga gp1 gb gp2 sa vdd sb vdd}} n vdd {inp inn gp1 gp2 vdd}
}

# Plan one cell's core, ring and port labels
proc balind_cell_plan {name qp rkind rnet ports} {
    set qp [dict merge $qp [list name ${name}_core]]
    set qplan [balind::quad_cc_plan $qp]
    set rp [list name ${name}_ring kind $rkind box [dict get $qplan bbox] net $rnet]
    set rplan [balind::guard_ring_plan $rp]

    # Refuse a port that no bus or ring carries
    set labs [concat [dict get $qplan labels] [dict get $rplan labels]]
    foreach port $ports {
        if {[lsearch -exact -index 0 $labs $port] < 0} { error "port '$port' of $name is on no bus or ring" }
    }
    return [dict create qp $qp qplan $qplan rp $rp rplan $rplan labs $labs]
}

# Build one cell
proc balind_cell {name qp rkind rnet ports} {
    set plan [balind_cell_plan $name $qp $rkind $rnet $ports]
    dict with plan {}

    # Place the core inside its ring
    set core [balind::quad_cc $qp]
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
foreach {name qp rkind rnet ports} $balind_cells {
    if {$only ne "" && $name ni $only} continue
    if {[catch {balind_cell_plan $name $qp $rkind $rnet $ports} err]} {
        puts stderr "layout/cells.tcl: $name: $err"
        exit 1
    }
}

# Build each cell and report its DRC count
# The build folders are made under the current folder, so Magic must run from the project root.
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

# Report the end of the build
# make layout ignores Magic's exit code and looks for this line instead.
puts "LAYOUT BUILT"
quit -noprompt
