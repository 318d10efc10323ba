# kabrbl xschem setup

# Load the kit's settings, which need PDK=ihp-sg13g2 in the environment
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Add the project's own symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Netlist every block as a subcircuit
set top_is_subckt 1
set netlist_dir [file normalize [file dirname [info script]]/../build/netlist]
