# One nMOS in a closed p+ ring that has no contact

source [file join [file dirname [info script]] .. .. .. lib library.tcl]

layout ring_no_contacts {
    top::expect transistors 1
    set core [mos::core n 1000 130 1 {{0 0 {}}} {}]
    top::shapes [dict get $core shapes]
    set kept {}
    foreach shape [ring::shapes p [dict get $core keepout] 300] {
        if {[lindex $shape 0] ne "psc"} {
            lappend kept $shape
        }
    }
    top::shapes $kept
}
