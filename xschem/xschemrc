# kit symbols first, then this folder
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]

# netlist each leaf as a real .subckt, so plain ngspice decks can include it
set top_is_subckt 1
