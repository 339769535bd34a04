# Project rc of the balind schematics

# Check PDK_ROOT
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  error "PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2"
}

# Read the kit rc
# Set PDK first, because the kit rc picks its kit by PDK, which may name another kit on this machine.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Netlist the top level as a .subckt with X devices
set top_is_subckt 1
set spiceprefix 1

# Keep lvs_netlist off
# Its lvs_format gives M cards (MM1 ...) that ngspice cannot run on the kit's subcircuit models,
# and the X cards match what the layout extraction writes.
set lvs_netlist 0
