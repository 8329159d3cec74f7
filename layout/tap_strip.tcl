# Tap strips beside an inverter

source [file join [file dirname [info script]] .. lib library.tcl]

layout tap_strip {
    top::expect transistors 2
    set inverter [lib::inverter {wn 0.6 wp 1.2 l 0.13 fingers 1}]
    lassign [lib::fact $inverter n_ring] x0 y0 x1 y1
    lassign [lib::fact $inverter p_ring] px0 py0 px1 py1
    set p_strip [lib::tap_strip [list length [lib::um_text [expr {$y1 - $y0}]] kind p]]
    set n_strip [lib::tap_strip [list length [lib::um_text [expr {$py1 - $py0}]] kind n]]

    # Keep the p+ strip's implant pSD.b from the ring's
    set space [expr {[rules::nm pSD.b] + 2 * round($rules::tap_implant * 1000)}]
    set strip_x [expr {$x1 + $space}]
    top::place $inverter 0 0
    top::place $p_strip $strip_x $y0
    top::place $n_strip $strip_x $py0
    top::ports $inverter 0 0

    # Strap each strip to the outer edge of its ring
    set ring [ring::min_width]
    set right [expr {$strip_x + [rules::contacted_width]}]
    top::shapes [list \
        [draw::rect m1 [expr {$x1 - $ring}] $y0 $right [expr {$y0 + $ring}]] \
        [draw::rect m1 [expr {$px1 - $ring}] [expr {$py1 - $ring}] $right $py1]]
}
