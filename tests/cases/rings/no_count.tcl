# Transmission gate whose script declares no gate count

source [file join [file dirname [info script]] .. .. .. lib library.tcl]

layout no_count {
    set cell [lib::tgate {wn 0.6 wp 1.0 l 0.13}]
    top::place $cell 0 0
}
