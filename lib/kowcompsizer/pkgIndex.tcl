package ifneeded kowcompsizer 0.1 [list source [file join $dir kowcompsizer.tcl]]
