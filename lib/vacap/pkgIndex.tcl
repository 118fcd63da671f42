package ifneeded vacap 0.1 [list source [file join $dir vacap.tcl]]
