# Fast transmission gate test cell

source [file join [file dirname [info script]] .. lib library.tcl]

layout tg_fast {
    top::expect transistors 2
    set cell [lib::tgate {wn 0.72 wp 1.2 l 0.13}]
    top::place $cell 0 0
    top::ports $cell 0 0
}
