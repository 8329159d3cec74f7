# One nMOS in a closed p+ ring

source [file join [file dirname [info script]] .. .. .. lib library.tcl]

layout ring_closed {
    top::expect transistors 1
    set core [mos::core n 1000 130 1 {{0 0 {}}} {}]
    top::shapes [dict get $core shapes]
    top::shapes [ring::shapes p [dict get $core keepout] 300]
}
