# One pMOS in an n+ ring drawn as a separate cell, whose n-well is in the ring's cell

source [file join [file dirname [info script]] .. .. .. lib library.tcl]

layout ring_split_cells {
    top::expect transistors 1
    set device [lib::transistor {type p w 1.0 l 0.13}]
    lassign [lib::fact $device keepout] x0 y0 x1 y1
    set ring [lib::guard_ring [list kind n width [lib::um_text [expr {$x1 - $x0}]] \
        height [lib::um_text [expr {$y1 - $y0}]] ring 0.3]]
    lassign [lib::fact $ring inner] inner_x inner_y
    top::place $ring 0 0
    top::place $device [expr {$inner_x - $x0}] [expr {$inner_y - $y0}]
}
