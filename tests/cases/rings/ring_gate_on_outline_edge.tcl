# One nMOS in a closed p+ ring, and a bent nMOS outside it on the outline's left edge

source [file join [file dirname [info script]] .. .. .. lib library.tcl]

layout ring_gate_on_outline_edge {
    top::expect transistors 2
    set core [mos::core n 1000 130 1 {{0 0 {}}} {}]
    set inner [dict get $core keepout]
    lassign $inner x0 y0 x1 y1
    lassign [draw::grow $inner 300] ox0 oy0 ox1 oy1
    top::shapes [dict get $core shapes]

    # Keep only the contacts right of the hole
    set kept {}
    foreach shape [ring::shapes p $inner 300] {
        if {[lindex $shape 0] ne "psc" || [lindex $shape 1] >= $x1} {
            lappend kept $shape
        }
    }
    top::shapes $kept

    # Hang a tall bar off the ring to widen its outline
    set far [expr {$ox1 + 3000}]
    top::shapes [list \
        [draw::rect psd $x1 [expr {$oy0 - 1000}] $ox1 $oy0] \
        [draw::rect psd $x1 [expr {$oy0 - 1000}] [expr {$far + 300}] [expr {$oy0 - 700}]] \
        [draw::rect psd $far [expr {$oy0 - 1000}] [expr {$far + 300}] [expr {$oy1 + 2000}]]]

    # Bend a gate over the ring's top right corner. Its box starts on the
    # outline's left edge and its lower left corner lies in the ring's left
    # edge, beside the hole.
    set bent {}
    foreach layer {ndiff poly} {
        lappend bent \
            [draw::rect $layer $ox0 [expr {$oy1 + 500}] [expr {$ox1 + 1000}] [expr {$oy1 + 700}]] \
            [draw::rect $layer [expr {$ox1 + 800}] [expr {$y0 + 50}] [expr {$ox1 + 1000}] [expr {$oy1 + 500}]]
    }
    top::shapes $bent
}
