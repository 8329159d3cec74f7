# One nMOS in a p+ ring cut by a gap one grid step wide

source [file join [file dirname [info script]] .. .. .. lib library.tcl]

layout ring_gap_one_step {
    top::expect transistors 1
    set core [mos::core n 1000 130 1 {{0 0 {}}} {}]
    set inner [dict get $core keepout]
    set ring [ring::shapes p $inner 300]
    top::shapes [dict get $core shapes]
    top::shapes $ring

    # Cut the bottom edge halfway between its first two contacts
    set bottom [expr {[lindex $inner 1] - 300}]
    set xs {}
    foreach shape $ring {
        lassign $shape layer x0 y0 x1 y1
        if {$layer eq "psc" && $y0 < [lindex $inner 1]} {
            lappend xs [list $x0 $x1]
        }
    }
    set xs [lsort -integer -index 0 $xs]
    set gap [draw::snap [expr {([lindex $xs 0 1] + [lindex $xs 1 0]) / 2.0}]]
    box values [draw::um $gap] [draw::um $bottom] [draw::um [expr {$gap + [rules::nm grid]}]] [draw::um [lindex $inner 1]]
    erase psubdiff
}
