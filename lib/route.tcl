# Metal3 track routing over a row

namespace eval route {
    proc pitch {} { expr {[rules::nm M3.a] + [rules::nm M3.b]} }

    # Via2 reach along its Metal3 track and along its Metal2 line
    proc m3_reach {} { expr {[rules::nm V2.a] / 2 + [rules::nm M3.c1]} }
    proc m2_reach {} { expr {[rules::nm V2.a] / 2 + [rules::nm V2.c1]} }

    # Track centres in a frame of this height, nearest the middle first.
    # Each track keeps half of M3.b from the frame's edges, so that
    # mirrored neighbours keep their spacing.
    proc tracks {height} {
        set half [expr {[rules::nm M3.a] / 2}]
        set edge [expr {int(ceil(([rules::nm M3.b] / 2.0 + $half) / 5.0)) * 5}]
        set middle [draw::snap [expr {$height / 2.0}]]
        set found [list $middle]
        for {set k 1} {1} {incr k} {
            set added 0
            foreach y [list [expr {$middle - $k * [pitch]}] [expr {$middle + $k * [pitch]}]] {
                if {$y >= $edge && $y <= $height - $edge} {
                    lappend found $y
                    set added 1
                }
            }
            if {!$added} {
                return $found
            }
        }
    }

    # Span of a net's track: every pin's via, and at least M3.d in area
    proc span {xs} {
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - [m3_reach]}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + [m3_reach]}]
        set least [expr {int(ceil([rules::value M3.d] * 1e6 / [rules::nm M3.a] / 5.0)) * 5}]
        if {$x1 - $x0 < $least} {
            set x1 [expr {$x0 + $least}]
        }
        list $x0 $x1
    }

    # Give each net the free track nearest the middle, in the order given.
    # nets is a list of {name pins}, each pin {x y} on a vertical Metal2
    # line that may be extended to the track. A net named in alone also
    # keeps the tracks beside its own free along its span, to cut its
    # coupling. Returns {name y ...}.
    proc assign {nets height {alone {}}} {
        set free [tracks $height]
        set used {}
        set chosen {}
        foreach net $nets {
            lassign $net name pins
            if {[llength $pins] < 1} {
                error "net $name has no pins"
            }
            if {[dict exists $chosen $name]} {
                error "net $name is listed twice"
            }
            lassign [span [lmap pin $pins {lindex $pin 0}]] x0 x1
            set placed 0
            foreach y $free {
                set rows [list $y]
                for {set k 1} {$k <= [guard $name $alone]} {incr k} {
                    lappend rows [expr {$y - $k * [pitch]}] [expr {$y + $k * [pitch]}]
                }
                set clear 1
                foreach row $rows {
                    foreach taken [expr {[dict exists $used $row] ? [dict get $used $row] : {}}] {
                        lassign $taken t0 t1
                        if {$x0 < $t1 + [rules::nm M3.b] && $t0 < $x1 + [rules::nm M3.b]} {
                            set clear 0
                        }
                    }
                }
                if {$clear} {
                    foreach row $rows {
                        dict lappend used $row [list $x0 $x1]
                    }
                    dict set chosen $name $y
                    set placed 1
                    break
                }
            }
            if {!$placed} {
                error "no free Metal3 track for net $name from $x0 to $x1"
            }
        }
        return $chosen
    }

    # Tracks kept free on each side of a net: a name in alone keeps one,
    # and {name count} keeps count
    proc guard {name alone} {
        foreach entry $alone {
            lassign $entry listed count
            if {$listed eq $name} {
                return [expr {$count eq {} ? 1 : $count}]
            }
        }
        return 0
    }

    # Shapes of the nets on their tracks: the Metal3 track, a Via2 on each
    # pin's line, and the Metal2 from the pin to the via. A join pin only
    # stretches the track to where Metal4 lands on it.
    proc shapes {nets chosen} {
        set half [expr {[rules::nm M3.a] / 2}]
        set shapes {}
        foreach net $nets {
            lassign $net name pins
            set y [dict get $chosen $name]
            lassign [span [lmap pin $pins {lindex $pin 0}]] x0 x1
            lappend shapes [draw::rect m3 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]]
            foreach pin $pins {
                lassign $pin x py kind
                if {$kind eq "join"} {
                    continue
                }
                lappend shapes {*}[draw::via2 $x $y]
                set low [expr {min($py, $y - [m2_reach])}]
                set high [expr {max($py, $y + [m2_reach])}]
                lappend shapes [lib::m2_line $x $low $high]
            }
        }
        return $shapes
    }
}
