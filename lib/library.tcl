# Layout library

set lib_dir [file dirname [file normalize [info script]]]
foreach part {rules params draw mos ring primitives route top schematic} {
    source [file join $lib_dir $part.tcl]
}
