package ifneeded ketsi 0.1 [list source [file join $dir ketsi.tcl]]
