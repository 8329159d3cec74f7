# Two nMOS rings; the right one has no left edge and closes on its neighbour's

source [file join [file dirname [info script]] .. .. .. lib library.tcl]

layout ring_shared_neighbour {
    top::expect transistors 2
    set core [mos::core n 1000 130 1 {{0 0 {}}} {}]
    set inner [dict get $core keepout]
    lassign $inner x0 y0 x1 y1
    top::shapes [dict get $core shapes]
    top::shapes [ring::shapes p $inner 300]

    # Second ring one inner width plus one ring width to the right
    set dx [expr {$x1 - $x0 + 300}]
    top::shapes [draw::move [dict get $core shapes] $dx 0]
    set kept {}
    foreach shape [ring::shapes p [list [expr {$x0 + $dx}] $y0 [expr {$x1 + $dx}] $y1] 300] {
        if {[lindex $shape 3] > $x0 + $dx} {
            lappend kept $shape
        }
    }
    top::shapes $kept
}
