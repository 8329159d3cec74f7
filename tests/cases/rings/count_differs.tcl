# Transmission gate declared with one gate too many

source [file join [file dirname [info script]] .. .. .. lib library.tcl]

layout count_differs {
    top::expect transistors 3
    set cell [lib::tgate {wn 0.6 wp 1.0 l 0.13}]
    top::place $cell 0 0
}
