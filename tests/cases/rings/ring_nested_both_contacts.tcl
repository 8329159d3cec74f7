# One nMOS in a closed p+ ring with contacts, inside a second one with contacts

source [file join [file dirname [info script]] .. .. .. lib library.tcl]

layout ring_nested_both_contacts {
    top::expect transistors 1
    set core [mos::core n 1000 130 1 {{0 0 {}}} {}]
    set inner [dict get $core keepout]
    top::shapes [dict get $core shapes]
    top::shapes [ring::shapes p $inner 300]

    # Outer ring 300 nm clear of the inner one
    top::shapes [ring::shapes p [draw::grow $inner 600] 300]
}
