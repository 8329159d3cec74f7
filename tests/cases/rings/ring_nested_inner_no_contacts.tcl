# One nMOS in a p+ ring with no contact, inside a closed p+ ring with contacts

source [file join [file dirname [info script]] .. .. .. lib library.tcl]

layout ring_nested_inner_no_contacts {
    top::expect transistors 1
    set core [mos::core n 1000 130 1 {{0 0 {}}} {}]
    set inner [dict get $core keepout]
    top::shapes [dict get $core shapes]

    # Inner ring without its contacts
    set kept {}
    foreach shape [ring::shapes p $inner 300] {
        if {[lindex $shape 0] ne "psc"} {
            lappend kept $shape
        }
    }
    top::shapes $kept

    # Outer ring 300 nm clear of the inner one
    top::shapes [ring::shapes p [draw::grow $inner 600] 300]
}
