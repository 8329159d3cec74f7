# Layout script placing a cell the library never drew

source [file join [file dirname [info script]] .. .. lib library.tcl]

layout layout_unknown_cell {
    top::place inv_missing 0 0
}
