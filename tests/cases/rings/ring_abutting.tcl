# Two inverters abutted on a shared ring edge

source [file join [file dirname [info script]] .. .. .. lib library.tcl]

layout ring_abutting {
    top::expect transistors 4
    set cell [lib::inverter {wn 0.6 wp 1.2 l 0.13 fingers 1}]
    lassign [lib::fact $cell box] x0 y0 x1 y1
    top::place $cell 0 0
    top::place $cell [expr {$x1 - [ring::min_width]}] 0
}
