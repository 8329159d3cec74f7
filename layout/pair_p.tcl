# pMOS matched pair test cell

source [file join [file dirname [info script]] .. lib library.tcl]

layout pair_p {
    top::expect transistors 6
    set cell [lib::matched_pair {type p w 1.0 l 0.13 fingers 2 dummies 1}]
    top::place $cell 0 0
    top::ports $cell 0 0
}
