# Transmission gate whose GDS the ring test damages

source [file join [file dirname [info script]] .. .. .. lib library.tcl]

layout gds_wrong_top {
    top::expect transistors 2
    set cell [lib::tgate {wn 0.6 wp 1.0 l 0.13}]
    top::place $cell 0 0
}
