# glomatch package index

package ifneeded glomatch 0.1 [list apply {{dir} {
    source [file join $dir glomatch.tcl]
    source [file join $dir device.tcl]
    source [file join $dir mirror.tcl]
}} $dir]
