# Inverter driving a transmission gate in one frame, on a shared ring edge

source [file join [file dirname [info script]] .. lib library.tcl]

layout row_pair {
    top::expect transistors 4
    set height 6.6
    set inverter [lib::inverter [list wn 0.6 wp 1.2 l 0.13 fingers 1 height $height]]
    set gate [lib::tgate [list wn 0.72 wp 1.2 l 0.13 height $height]]
    lassign [lib::fact $inverter box] x0 y0 inverter_width
    lassign [lib::fact $gate box] x0 y0 gate_width

    # Put the gate's left ring edge on the inverter's right one
    set side [frame::margin side]
    set ring [ring::min_width]
    set gate_x [expr {$inverter_width - 2 * $side - $ring}]
    set frame [lib::frame [list width [lib::um_text [expr {$gate_x + $gate_width}]] height $height rail 0.48]]
    top::place $frame 0 0
    top::place $inverter 0 0
    top::place $gate $gate_x 0
    top::ports $frame 0 0
    top::ports $inverter 0 0 R0 {OUT {} VDD {} VSS {}}
    top::ports $gate $gate_x 0 R0 {A {} VDD {} VSS {}}

    # Join OUT to A above the top of the EN line, which ends in the gap
    lassign [dict get [lib::fact $inverter ports] OUT] layer out_x middle
    lassign [dict get [lib::fact $gate ports] A] layer a_x
    set a_x [expr {$a_x + $gate_x}]
    set half [lib::m2_half]
    set y [expr {$middle + 2 * $half + [rules::nm M2.b] + $half}]
    top::shapes [list [draw::rect m2 [expr {$out_x - $half}] [expr {$y - $half}] [expr {$a_x + $half}] [expr {$y + $half}]]]
}
