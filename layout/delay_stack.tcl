# Two delay cells stacked, the upper one mirrored

source [file join [file dirname [info script]] .. lib library.tcl]

layout delay_stack {
    top::expect transistors 256
    set cell [top::import build/gds delay_cell]
    lassign [lib::fact $cell box] x0 y0 width height

    # Mirror the upper cell about the shared top edge, so that the two
    # cells share their VSS rail as cells of a column of rows do
    top::place $cell 0 0
    top::place $cell 0 [expr {2 * $height}] MX
    top::ports $cell 0 0 R0 {IN IN1 OUT OUT1 C3 C31 C2 C21 C1 C11 C0 C01}
    top::ports $cell 0 [expr {2 * $height}] MX {IN IN2 OUT OUT2 C3 C32 C2 C22 C1 C12 C0 C02 VDD {} VSS {}}

    # Strap the two VDD rails on Metal2 in the right margin
    set rail [expr {[lindex [dict get [lib::fact $cell ports] VDD] 2]}]
    set x [expr {$width - [frame::margin side] / 2}]
    set low $rail
    set high [expr {2 * $height - $rail}]
    top::shapes [list {*}[draw::via1 $x $low y y] {*}[draw::via1 $x $high y y] [lib::m2_line $x $low $high]]
}
