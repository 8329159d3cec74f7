# Library sweep: every stacked primitive and pair over a range of sizes

source [file join [file dirname [info script]] .. lib library.tcl]
source [file join [file dirname [info script]] .. tests cases sweep_table.tcl]

# Port names with the instance's index; every p+ ring sits on the one
# substrate, so all keep the name VSS
proc suffixed {cell index} {
    set rename {}
    foreach port [dict keys [lib::fact $cell ports]] {
        dict set rename $port ${port}_$index
    }
    dict set rename VSS VSS
    return $rename
}

# Bare transistor inside a guard ring of the given width; returns the next x
proc ringed {given x index} {
    set device [lib::transistor [dict remove $given ring]]
    lassign [lib::fact $device keepout] x0 y0 x1 y1
    set kind [expr {[dict get $given type] eq "n" ? "p" : "n"}]
    set ring [lib::guard_ring [list kind $kind width [lib::um_text [expr {$x1 - $x0}]] \
        height [lib::um_text [expr {$y1 - $y0}]] ring [dict get $given ring]]]
    lassign [lib::fact $ring inner] inner_x inner_y
    lassign [lib::fact $ring box] bx0 by0 bx1 by1

    # Keep the n-well of an n+ ring clear of the previous instance
    set well [expr {$kind eq "n" ? [rules::nm NW.e] : 0}]
    set left [expr {$x + $well}]
    top::place $ring $left 0
    top::place $device [expr {$left + $inner_x - $x0}] [expr {$inner_y - $y0}]
    top::ports $ring $left 0 R0 [suffixed $ring $index]
    top::ports $device [expr {$left + $inner_x - $x0}] [expr {$inner_y - $y0}] R0 [suffixed $device $index]
    expr {$left + $bx1 + $well + $::space}
}

layout lib_sweep {
    top::expect transistors 72

    # Space the instances wider than NW.b1, so that wells of separate supplies never interact
    set ::space 2500
    set x 0
    set index 0
    foreach {primitive given} $::sweep {
        incr index
        if {$primitive eq "ringed"} {
            set x [ringed $given $x $index]
            continue
        }
        set cell [lib::$primitive $given]
        set rename [suffixed $cell $index]
        if {$primitive eq "matched_pair" && [dict get $given type] eq "n"} {
            dict set rename BODY VSS
        }
        lassign [lib::fact $cell box] x0 y0 x1 y1
        top::place $cell [expr {$x - $x0}] 0
        top::ports $cell [expr {$x - $x0}] 0 R0 $rename
        set x [expr {$x + $x1 - $x0 + $::space}]
    }
}
