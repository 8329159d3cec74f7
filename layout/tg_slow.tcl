# Slow transmission gate test cell

source [file join [file dirname [info script]] .. lib library.tcl]

layout tg_slow {
    top::expect transistors 2
    set cell [lib::tgate {wn 0.5 wp 0.9 l 0.18}]
    top::place $cell 0 0
    top::ports $cell 0 0
}
