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

    # Via1 centred on x y; each metal pad is long along its own axis
    proc via1 {x y axis1 axis2} {
        set half [expr {[rules::nm V1.a] / 2}]
        set metal1 [pad m1 $x $y $axis1 [expr {$half + [rules::nm V1.c]}] [expr {$half + [rules::nm V1.c1]}]]
        set metal2 [pad m2 $x $y $axis2 [expr {$half + [rules::nm M2.c]}] [expr {$half + [rules::nm M2.c1]}]]
        # Magic cuts a 0.19 um via from a 0.2 um via1 tile
        set tile [expr {$half + 5}]
        list $metal1 [rect via1 [expr {$x - $tile}] [expr {$y - $tile}] [expr {$x + $tile}] [expr {$y + $tile}]] $metal2
    }

    # Via2 centred on x y, Metal2 pad along y and Metal3 pad along x
    proc via2 {x y} {
        set half [expr {[rules::nm V2.a] / 2}]
        set metal2 [pad m2 $x $y y [expr {$half + [rules::nm V2.c]}] [expr {$half + [rules::nm V2.c1]}]]
        set metal3 [pad m3 $x $y x [expr {$half + [rules::nm M3.c]}] [expr {$half + [rules::nm M3.c1]}]]
        set tile [expr {$half + 5}]
        list $metal2 [rect via2 [expr {$x - $tile}] [expr {$y - $tile}] [expr {$x + $tile}] [expr {$y + $tile}]] $metal3
    }

    # Via3 centred on x y, Metal3 pad along x and Metal4 pad along y
    proc via3 {x y} {
        set half [expr {[rules::nm V3.a] / 2}]
        set metal3 [pad m3 $x $y x [expr {$half + [rules::nm V3.c]}] [expr {$half + [rules::nm V3.c1]}]]
        set metal4 [pad m4 $x $y y [expr {$half + [rules::nm M4.c]}] [expr {$half + [rules::nm M4.c1]}]]
        set tile [expr {$half + 5}]
        list $metal3 [rect via3 [expr {$x - $tile}] [expr {$y - $tile}] [expr {$x + $tile}] [expr {$y + $tile}]] $metal4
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
