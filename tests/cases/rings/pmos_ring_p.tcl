# One pMOS in an n-well ringed by p+ instead of n+

source [file join [file dirname [info script]] .. .. .. lib library.tcl]

layout pmos_ring_p {
    top::expect transistors 1
    set core [mos::core p 1000 130 1 {{0 0 {}}} {}]
    set inner [dict get $core keepout]
    top::shapes [dict get $core shapes]

    # Draw the ring as p+ diffusion: Magic writes no pSD for a substrate
    # tap inside an n-well, so psubdiff there would come back as n+
    set ring {}
    foreach shape [ring::shapes p $inner 300] {
        lappend ring [lreplace $shape 0 0 [string map {psd pdiff psc pdiffc m1 m1} [lindex $shape 0]]]
    }
    top::shapes $ring
    top::shapes [list [draw::rect nwell {*}[draw::grow $inner 540]]]
}
