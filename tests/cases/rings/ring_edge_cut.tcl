# One nMOS in a p+ ring with its right edge cut away

source [file join [file dirname [info script]] .. .. .. lib library.tcl]

layout ring_edge_cut {
    top::expect transistors 1
    set core [mos::core n 1000 130 1 {{0 0 {}}} {}]
    top::shapes [dict get $core shapes]
    set inner_right [lindex [dict get $core keepout] 2]
    set kept {}
    foreach shape [ring::shapes p [dict get $core keepout] 300] {
        if {[lindex $shape 1] < $inner_right} {
            lappend kept $shape
        }
    }
    top::shapes $kept
}
