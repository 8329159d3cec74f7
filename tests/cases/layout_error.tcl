# Layout script with a refused parameter

source [file join [file dirname [info script]] .. .. lib library.tcl]

layout layout_error {
    set cell [lib::inverter {wn 0.3 wp 0.3 l 0.13 fingers 0}]
    top::place $cell 0 0
}
