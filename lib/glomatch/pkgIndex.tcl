# glomatch package index

package ifneeded glomatch 0.1 [list apply {{dir} {
    source [file join $dir glomatch.tcl]
    source [file join $dir device.tcl]
    source [file join $dir mirror.tcl]
    source [file join $dir guard_ring.tcl]
    source [file join $dir rows.tcl]
    source [file join $dir ccpair.tcl]
    source [file join $dir matched_array.tcl]
    source [file join $dir tcam.tcl]
    source [file join $dir sl_driver.tcl]
    source [file join $dir mlsa.tcl]
    source [file join $dir srcoff_latch.tcl]
    source [file join $dir bias_bank.tcl]
    source [file join $dir block.tcl]
}} $dir]
