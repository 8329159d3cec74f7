# Two delay cells abutted, the second mirrored

source [file join [file dirname [info script]] .. lib library.tcl]

layout delay_pair {
    top::expect transistors 256
    set cell [top::import build/gds delay_cell]
    lassign [lib::fact $cell box] x0 y0 width

    # Mirror the second cell about the shared right edge, so that the rails
    # run on and the two OUT pins face each other across the seam
    top::place $cell 0 0
    top::place $cell [expr {2 * $width}] 0 MY
    top::ports $cell 0 0 R0 {IN IN1 OUT OUT1 C3 C31 C2 C21 C1 C11 C0 C01 VDD {} VSS {}}
    top::ports $cell [expr {2 * $width}] 0 MY {IN IN2 OUT OUT2 C3 C32 C2 C22 C1 C12 C0 C02}
}
