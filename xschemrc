# ------------------------------------------------------------------------------
# xschemrc   project schematic library on top of the kit's
# ------------------------------------------------------------------------------
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/xschem
set netlist_dir [file dirname [file normalize [info script]]]/build/netlist
set undo_type memory
