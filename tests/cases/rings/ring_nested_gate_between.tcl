# Two nMOS, one in a closed p+ ring and one beside it, inside a second closed p+ ring

source [file join [file dirname [info script]] .. .. .. lib library.tcl]

layout ring_nested_gate_between {
    top::expect transistors 2
    set core [mos::core n 1000 130 1 {{0 0 {}}} {}]
    set inner [dict get $core keepout]
    lassign $inner x0 y0 x1 y1
    top::shapes [dict get $core shapes]
    top::shapes [ring::shapes p $inner 300]

    # Second nMOS just right of the inner ring, as clear of it as of its own ring
    set dx [expr {$x1 + 300 - $x0}]
    top::shapes [draw::move [dict get $core shapes] $dx 0]

    # Outer ring 300 nm clear of both
    set span [draw::union [draw::grow $inner 300] [list [expr {$x0 + $dx}] $y0 [expr {$x1 + $dx}] $y1]]
    top::shapes [ring::shapes p [draw::grow $span 300] 300]
}
