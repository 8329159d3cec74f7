# Shape lists and painting

namespace eval draw {
    proc um {nm_value} {
        format %.3fum [expr {$nm_value / 1000.0}]
    }

    # Snap down to the layout grid
    proc snap {nm_value} {
        set grid [rules::nm grid]
        expr {int(floor($nm_value / double($grid))) * $grid}
    }

    # A shape is {layer x0 y0 x1 y1} in nm
    proc rect {layer x0 y0 x1 y1} {
        if {$x1 <= $x0 || $y1 <= $y0} {
            error "empty $layer rectangle $x0 $y0 $x1 $y1"
        }
        list $layer $x0 $y0 $x1 $y1
    }

    # Move shapes by dx dy
    proc move {shapes dx dy} {
        set moved {}
        foreach shape $shapes {
            lassign $shape layer x0 y0 x1 y1
            lappend moved [list $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
        }
        return $moved
    }

    # Mirror shapes about the line y = axis
    proc mirror_y {shapes axis} {
        set mirrored {}
        foreach shape $shapes {
            lassign $shape layer x0 y0 x1 y1
            lappend mirrored [list $layer $x0 [expr {2 * $axis - $y1}] $x1 [expr {2 * $axis - $y0}]]
        }
        return $mirrored
    }

    # Bounding box of the shapes on the given layers (all layers when empty)
    proc bbox {shapes {layers {}}} {
        set box {}
        foreach shape $shapes {
            lassign $shape layer x0 y0 x1 y1
            if {[llength $layers] && $layer ni $layers} {
                continue
            }
            if {$box eq {}} {
                set box [list $x0 $y0 $x1 $y1]
            } else {
                lassign $box bx0 by0 bx1 by1
                set box [list [expr {min($bx0, $x0)}] [expr {min($by0, $y0)}] \
                             [expr {max($bx1, $x1)}] [expr {max($by1, $y1)}]]
            }
        }
        return $box
    }

    proc grow {box margin} {
        lassign $box x0 y0 x1 y1
        list [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]
    }

    proc union {a b} {
        if {$a eq {}} { return $b }
        if {$b eq {}} { return $a }
        lassign $a ax0 ay0 ax1 ay1
        lassign $b bx0 by0 bx1 by1
        list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]
    }

    # Paint in layer order, so that poly over diffusion becomes a gate
    # and contacts are not covered by plain metal
    variable order {nwell ndiff pdiff psd nsd poly ndiffc pdiffc psc nsc polycont m1 via1 m2 via2 m3 via3 m4}

    proc paint_shapes {shapes} {
        variable order
        foreach layer $order {
            foreach shape $shapes {
                lassign $shape name x0 y0 x1 y1
                if {$name ne $layer} {
                    continue
                }
                box values [um $x0] [um $y0] [um $x1] [um $y1]
                paint $layer
            }
        }
        foreach shape $shapes {
            if {[lindex $shape 0] ni $order} {
                error "no paint order for layer [lindex $shape 0]"
            }
        }
    }

    # Row of square contacts centred in a span, along x or y
    proc contact_row {layer axis from to across} {
        set size [rules::nm Cnt.a]
        set space [rules::nm Cnt.b]
        set count [expr {($to - $from + $space) / ($size + $space)}]
        if {$count < 1} {
            return {}
        }
        set used [expr {$count * $size + ($count - 1) * $space}]
        set start [expr {$from + [snap [expr {($to - $from - $used) / 2.0}]]}]
        set shapes {}
        for {set i 0} {$i < $count} {incr i} {
            set low [expr {$start + $i * ($size + $space)}]
            if {$axis eq "x"} {
                lappend shapes [rect $layer $low $across [expr {$low + $size}] [expr {$across + $size}]]
            } else {
                lappend shapes [rect $layer $across $low [expr {$across + $size}] [expr {$low + $size}]]
            }
        }
        return $shapes
    }

    # Cut centred on x y between two metal pads; below and above are each
    # {layer axis side_rule end_rule}, the pad long along its axis
    proc via {cut size x y below above} {
        set half [expr {[rules::nm $size] / 2}]
        set shapes {}
        foreach metal [list $below $above] {
            lassign $metal layer axis side end
            lappend shapes [pad $layer $x $y $axis [expr {$half + [rules::nm $side]}] [expr {$half + [rules::nm $end]}]]
        }

        # Magic cuts a 0.19 um via from a 0.2 um tile
        set tile [expr {$half + 5}]
        linsert $shapes 1 [rect $cut [expr {$x - $tile}] [expr {$y - $tile}] [expr {$x + $tile}] [expr {$y + $tile}]]
    }

    # Via1 with each metal pad long along its own axis
    proc via1 {x y axis1 axis2} {
        via via1 V1.a $x $y [list m1 $axis1 V1.c V1.c1] [list m2 $axis2 M2.c M2.c1]
    }

    # Via2 with its Metal2 pad along y and Metal3 pad along x
    proc via2 {x y} {
        via via2 V2.a $x $y {m2 y V2.c V2.c1} {m3 x M3.c M3.c1}
    }

    # Via3 with its Metal3 pad along x and Metal4 pad along y
    proc via3 {x y} {
        via via3 V3.a $x $y {m3 x V3.c V3.c1} {m4 y M4.c M4.c1}
    }

    proc pad {layer x y axis side end} {
        if {$axis eq "x"} {
            return [rect $layer [expr {$x - $end}] [expr {$y - $side}] [expr {$x + $end}] [expr {$y + $side}]]
        }
        rect $layer [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
    }

    # Net label on a metal layer at x y, with a patch of that metal under it
    proc label_net {name layer x y} {
        set half 50
        box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
        paint $layer
        box values [um $x] [um $y] [um $x] [um $y]
        label $name FreeSans 0.1um 0 0 0 c $layer
    }

    # Port label on a metal layer at x y
    proc label_port {name layer x y index {direction inout}} {
        label_net $name $layer $x $y
        port make $index
        port class $direction
        if {$name in {VDD VSS}} {
            port use [expr {$name eq "VDD" ? "power" : "ground"}]
        }
    }
}
