# xschemrc: project rc of the balind schematics in this folder. Reads the IHP SG13G2 kit's
# xschemrc (PDK_ROOT must be set), then asks for a top-level .subckt netlist with X devices.
# netlist.sh passes it with --rcfile; the GUI also reads it when started in this folder.
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  error "PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2"
}
# The kit rc picks its kit by $PDK, which may name another kit on this machine.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
set top_is_subckt 1
set spiceprefix 1
# lvs_netlist 1 would use the symbols' lvs_format (MM1 ...): M cards that ngspice cannot run
# on the kit's subcircuit models. The X cards below are what the layout extraction writes too.
set lvs_netlist 0
