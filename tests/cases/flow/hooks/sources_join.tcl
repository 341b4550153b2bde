if {[info exists ::env(KOLM_ROOT)]} { source [file join $::env(KOLM_ROOT) flow pre_cts.tcl] }
