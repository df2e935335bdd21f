# xschem setup for the iref cells

# The shell may carry PDK for another kit, and the kit rc takes its model and DRC paths from it.
set ::env(PDK) ihp-sg13g2
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# sizes read by the tcleval() instance values
source [file join [file dirname [file normalize [info script]]] sizing.tcl]
