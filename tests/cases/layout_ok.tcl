# Layout script that draws

source [file join [file dirname [info script]] .. .. lib library.tcl]

layout layout_ok {
    top::expect transistors 2
    set cell [lib::inverter {wn 0.3 wp 0.3 l 0.13 fingers 1}]
    top::place $cell 0 0
    top::ports $cell 0 0
}
