# NAND2 test cell

source [file join [file dirname [info script]] .. lib library.tcl]

layout nand2 {
    top::expect transistors 4
    set cell [lib::nand2 {wn 0.6 wp 0.6 l 0.13}]
    top::place $cell 0 0
    top::ports $cell 0 0
}
