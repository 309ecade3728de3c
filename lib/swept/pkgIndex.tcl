package ifneeded swept 0.1 [list source [file join $dir swept.tcl]]
