package ifneeded nester 0.1 [list source [file join $dir nester.tcl]]
