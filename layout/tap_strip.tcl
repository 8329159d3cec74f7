# Tap strip beside an inverter

source [file join [file dirname [info script]] .. lib library.tcl]

layout tap_strip {
    top::expect transistors 2
    set inverter [lib::inverter {wn 0.6 wp 1.2 l 0.13 fingers 1}]
    lassign [lib::fact $inverter n_ring] x0 y0 x1 y1
    set strip [lib::tap_strip [list length [lib::um_text [expr {$y1 - $y0}]] kind p]]

    # Keep the two p+ implants pSD.b apart
    set space [expr {[rules::nm pSD.b] + 2 * round($rules::tap_implant * 1000)}]
    set strip_x [expr {$x1 + $space}]
    top::place $inverter 0 0
    top::place $strip $strip_x $y0
    top::ports $inverter 0 0

    # Strap the strip to the ring's bottom edge
    top::shapes [list [draw::rect m1 [expr {$x1 - [ring::min_width]}] $y0 [expr {$strip_x + [rules::contacted_width]}] [expr {$y0 + [ring::min_width]}]]]
}
