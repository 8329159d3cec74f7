# Slow transmission gate test cell

source [file join [file dirname [info script]] .. lib library.tcl]

layout tg_slow {
    top::expect transistors 2
    set cell [lib::tgate {wn 0.3 wp 0.5 l 0.13}]
    top::place $cell 0 0
    top::ports $cell 0 0
}
