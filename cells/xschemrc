# xschem set-up for the Dunsar leaf cells: the kit's rc file, then this folder for the project's symbols.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
# a leaf is netlisted as a .subckt whose ports are its ipin/opin/iopin, in the order they stand in the file
set top_is_subckt 1
set undo_type memory
