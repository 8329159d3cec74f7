# One nMOS in nested p+ rings, the outer one without contacts and drawn first

source [file join [file dirname [info script]] .. .. .. lib library.tcl]

layout ring_nested_outer_drawn_first {
    top::expect transistors 1
    set core [mos::core n 1000 130 1 {{0 0 {}}} {}]
    set inner [dict get $core keepout]

    # Outer ring 300 nm clear of the inner one, without its contacts
    set kept {}
    foreach shape [ring::shapes p [draw::grow $inner 600] 300] {
        if {[lindex $shape 0] ne "psc"} {
            lappend kept $shape
        }
    }
    top::shapes $kept

    top::shapes [dict get $core shapes]
    top::shapes [ring::shapes p $inner 300]
}
