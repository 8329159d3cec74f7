# Inverter test cell, two fingers

source [file join [file dirname [info script]] .. lib library.tcl]

layout inv_f2 {
    top::expect transistors 4
    set cell [lib::inverter {wn 0.5 wp 1.0 l 0.13 fingers 2}]
    top::place $cell 0 0
    top::ports $cell 0 0
}
