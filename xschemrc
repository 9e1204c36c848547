source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
set top_is_subckt 1
set undo_type memory
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/cells
