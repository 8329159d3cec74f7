# Substrate guard ring around one nMOS

source [file join [file dirname [info script]] .. lib library.tcl]

layout ring_n {
    top::expect transistors 1
    set device [lib::transistor {type n w 1.0 l 0.13}]
    lassign [lib::fact $device keepout] x0 y0 x1 y1
    set ring [lib::guard_ring [list kind p width [lib::um_text [expr {$x1 - $x0}]] \
        height [lib::um_text [expr {$y1 - $y0}]] ring 0.3]]
    lassign [lib::fact $ring inner] inner_x inner_y

    # Place the transistor so that its keepout fills the ring's inner box
    set dx [expr {$inner_x - $x0}]
    set dy [expr {$inner_y - $y0}]
    top::place $ring 0 0
    top::place $device $dx $dy
    top::ports $ring 0 0
    top::ports $device $dx $dy
}
