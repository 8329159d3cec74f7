# Two by two frames in every orientation, an inverter in each

source [file join [file dirname [info script]] .. lib library.tcl]

layout frame_array {
    top::expect transistors 8
    set height 6.6
    set inverter [lib::inverter [list wn 0.6 wp 1.2 l 0.13 fingers 1 height $height]]
    lassign [lib::fact $inverter box] x0 y0 width rows
    set rail 480
    set frame [lib::frame [list width [lib::um_text $width] height $height rail [lib::um_text $rail]]]

    # Place R0 and MY below, MX and R180 above, sharing the VDD rail
    set places [list \
        1 R0 0 0 \
        2 MY [expr {2 * $width}] 0 \
        3 MX 0 [expr {2 * $rows}] \
        4 R180 [expr {2 * $width}] [expr {2 * $rows}]]
    foreach {index orientation x y} $places {
        top::place $frame $x $y $orientation
        top::place $inverter $x $y $orientation
        top::ports $inverter $x $y $orientation [list IN IN$index OUT OUT$index VDD {} VSS {}]
    }
    top::ports $frame 0 0 R0

    # Strap the outer VSS rails on Metal2 in the left margin
    set x [expr {[frame::margin side] / 2}]
    set low [expr {$rail / 2}]
    set high [expr {2 * $rows - $rail / 2}]
    set shapes [list {*}[draw::via1 $x $low y y] {*}[draw::via1 $x $high y y] [lib::m2_line $x $low $high]]
    top::shapes $shapes
}
