package ifneeded apc 0.1 [list source [file join $dir apc.tcl]]
