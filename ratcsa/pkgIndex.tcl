package ifneeded ratcsa 0.1 [list source [file join $dir ratcsa.tcl]]
