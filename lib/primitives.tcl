# Primitive cells

namespace eval lib {
    # Facts about each drawn cell: ports, abutment box, transistors
    variable facts

    proc um_text {nm_value} {
        format %g [expr {$nm_value / 1000.0}]
    }

    # Start a cell; returns 0 when a cell of that name is already drawn
    proc open_cell {name} {
        variable facts
        if {[info exists facts($name)]} {
            return 0
        }
        if {([cellname list exists $name] ne "0")} {
            error "cell $name exists but was not drawn by the library"
        }
        load $name -silent
        return 1
    }

    proc close_cell {name shapes info} {
        variable facts
        draw::paint_shapes $shapes
        set facts($name) $info
        return $name
    }

    proc fact {cell key} {
        variable facts
        if {![info exists facts($cell)]} {
            error "no cell $cell was drawn by the library"
        }
        dict get $facts($cell) $key
    }

    # Whole nm parameters, checked, and the cell name made from them
    proc sizes {primitive defaults given checks} {
        set values [params::merge $primitive $defaults $given]
        set sizes {}
        set normal {}
        foreach {name kind limit} $checks {
            switch -- $kind {
                length {
                    set value [params::length $primitive $values $name $limit]
                    dict set normal $name [um_text $value]
                }
                count {
                    set value [params::count $primitive $values $name $limit]
                    dict set normal $name $value
                }
                choice {
                    set value [params::choice $primitive $values $name $limit]
                    dict set normal $name $value
                }
            }
            dict set sizes $name $value
        }
        list $sizes $normal
    }

    # Mirror a core about y = 0 for a gate bar below its diffusion
    proc flipped {core} {
        dict set core shapes [draw::mirror_y [dict get $core shapes] 0]
        lassign [dict get $core keepout] x0 y0 x1 y1
        dict set core keepout [list $x0 [expr {-$y1}] $x1 [expr {-$y0}]]
        dict set core gate_y [expr {-[dict get $core gate_y]}]
        set strips {}
        foreach strip [dict get $core strips] {
            lassign $strip x0 y0 x1 y1
            lappend strips [list $x0 [expr {-$y1}] $x1 [expr {-$y0}]]
        }
        dict set core strips $strips
        return $core
    }

    # nMOS core under a pMOS core, each in its own ring, sharing column x.
    # Returns a dict with both cores moved into place, the rings and the
    # gap between them.
    proc stacked_pair {ncore pcore} {
        set width [ring::min_width]
        set gap [expr {[rules::nm NW.f] + [rules::nm NW.e]}]
        set pcore [flipped $pcore]
        lassign [dict get $ncore keepout] nx0 ny0 nx1 ny1
        lassign [dict get $pcore keepout] px0 py0 px1 py1
        set x0 [expr {min($nx0, $px0)}]
        set x1 [expr {max($nx1, $px1)}]

        # nMOS ring from y = 0
        set n_dy [expr {$width - $ny0}]
        set n_inner [list $x0 $width $x1 [expr {$ny1 + $n_dy}]]
        set n_top [expr {[lindex $n_inner 3] + $width}]

        # pMOS ring above the gap
        set p_inner_y0 [expr {$n_top + $gap + $width}]
        set p_dy [expr {$p_inner_y0 - $py0}]
        set p_inner [list $x0 $p_inner_y0 $x1 [expr {$py1 + $p_dy}]]
        set p_top [expr {[lindex $p_inner 3] + $width}]

        # Move so that the rings' lower left corner is 0 0
        set dx [expr {$width - $x0}]
        set shapes {}
        lappend shapes {*}[draw::move [dict get $ncore shapes] $dx $n_dy]
        lappend shapes {*}[draw::move [dict get $pcore shapes] $dx $p_dy]
        set n_inner [list [expr {$x0 + $dx}] [lindex $n_inner 1] [expr {$x1 + $dx}] [lindex $n_inner 3]]
        set p_inner [list [expr {$x0 + $dx}] [lindex $p_inner 1] [expr {$x1 + $dx}] [lindex $p_inner 3]]
        lappend shapes {*}[ring::shapes p $n_inner $width]
        lappend shapes {*}[ring::shapes n $p_inner $width]

        set cell_box [list 0 0 [expr {$x1 - $x0 + 2 * $width}] $p_top]
        dict create shapes $shapes dx $dx n_dy $n_dy p_dy $p_dy \
            n_inner $n_inner p_inner $p_inner box $cell_box \
            gap [list [expr {$n_top}] [expr {$n_top + $gap}]] ring $width
    }

    # Via1 y centre at the top end of a column strip
    proc via_y {strip} {
        expr {[lindex $strip 3] - [rules::nm V1.c1] - [rules::nm V1.a] / 2}
    }

    # Metal2 half width and via pad reach along a line
    proc m2_half {} { expr {[rules::nm V1.a] / 2 + [rules::nm M2.c]} }
    proc m2_reach {} { expr {[rules::nm V1.a] / 2 + [rules::nm M2.c1]} }

    # Inverter with fingers; wn and wp are widths of one finger
    proc inverter {{given {}}} {
        lassign [sizes inverter {wn 0.6 wp 1.2 l 0.13 fingers 1} $given [list \
            wn length [rules::contacted_width] \
            wp length [rules::contacted_width] \
            l length [rules::min_l] \
            fingers count 1]] size normal
        set name [params::cell_name inv $normal]
        if {![open_cell $name]} {
            return $name
        }
        dict with size {}

        set drains {}
        for {set c 1} {$c <= $fingers} {incr c 2} {
            lappend drains $c
        }
        set gate_x [mos::column_x $l 0]
        set ncore [mos::core n $wn $l $fingers $drains $gate_x]
        set pcore [mos::core p $wp $l $fingers $drains $gate_x]
        set pair [stacked_pair $ncore $pcore]
        set shapes [dict get $pair shapes]
        set dx [dict get $pair dx]
        set n_dy [dict get $pair n_dy]
        set p_dy [dict get $pair p_dy]
        set ring [dict get $pair ring]
        lassign [dict get $pair gap] gap0 gap1
        set middle [draw::snap [expr {($gap0 + $gap1) / 2.0}]]
        set top [lindex [dict get $pair box] 3]
        set half [m2_half]
        set reach [m2_reach]

        # sources to the rings
        for {set c 0} {$c <= $fingers} {incr c 2} {
            lassign [lindex [dict get $ncore strips] $c] x0 y0 x1 y1
            lappend shapes [draw::rect m1 [expr {$x0 + $dx}] [expr {$ring / 2}] [expr {$x1 + $dx}] [expr {$y1 + $n_dy}]]
            lassign [lindex [dict get [flipped $pcore] strips] $c] x0 y0 x1 y1
            lappend shapes [draw::rect m1 [expr {$x0 + $dx}] [expr {$y0 + $p_dy}] [expr {$x1 + $dx}] [expr {$top - $ring / 2}]]
        }

        # drains to the output
        set n_strips [dict get $ncore strips]
        set p_strips [dict get [flipped $pcore] strips]
        foreach c $drains {
            set x [expr {[lindex [dict get $ncore columns] $c] + $dx}]
            set y0 [expr {[via_y [lindex $n_strips $c]] + $n_dy - $reach}]
            set y1 [expr {-[via_y [lindex [dict get $pcore strips] $c]] + $p_dy + $reach}]
            lappend shapes [draw::rect m2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1]
        }
        set first [expr {[lindex [dict get $ncore columns] [lindex $drains 0]] + $dx}]
        set last [expr {[lindex [dict get $ncore columns] [lindex $drains end]] + $dx}]
        if {$last > $first} {
            lappend shapes [draw::rect m2 [expr {$first - $half}] [expr {$middle - $half}] [expr {$last + $half}] [expr {$middle + $half}]]
        }

        # gates joined on Metal2
        set x [expr {$gate_x + $dx}]
        set y0 [expr {[dict get $ncore gate_y] + $n_dy - $reach}]
        set y1 [expr {-[dict get $pcore gate_y] + $p_dy + $reach}]
        lappend shapes [draw::rect m2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1]

        set ports [dict create \
            IN [list m2 $x $middle input] \
            OUT [list m2 $first $middle output] \
            VSS [list m1 [expr {[lindex [dict get $pair box] 2] / 2}] [expr {$ring / 2}] inout] \
            VDD [list m1 [expr {[lindex [dict get $pair box] 2] / 2}] [expr {$top - $ring / 2}] inout]]
        close_cell $name $shapes [dict create ports $ports box [dict get $pair box] \
            transistors [expr {2 * $fingers}] rings 2]
    }

    # Transmission gate: nMOS gate EN, pMOS gate ENB, between A and B
    proc tgate {{given {}}} {
        lassign [sizes tgate {wn 0.6 wp 1.0 l 0.13} $given [list \
            wn length [rules::contacted_width] \
            wp length [rules::contacted_width] \
            l length [rules::min_l]]] size normal
        set name [params::cell_name tg $normal]
        if {![open_cell $name]} {
            return $name
        }
        dict with size {}

        # gate vias outside the two signal lines, on opposite sides
        set half [m2_half]
        set reach [m2_reach]
        set clear [expr {2 * $half + [rules::nm M2.b]}]
        set a_x [mos::column_x $l 0]
        set b_x [mos::column_x $l 1]
        set en_x [expr {$a_x - $clear}]
        set enb_x [expr {$b_x + $clear}]
        set ncore [mos::core n $wn $l 1 {0 1} $en_x]
        set pcore [mos::core p $wp $l 1 {0 1} $enb_x]
        set pair [stacked_pair $ncore $pcore]
        set shapes [dict get $pair shapes]
        set dx [dict get $pair dx]
        set n_dy [dict get $pair n_dy]
        set p_dy [dict get $pair p_dy]
        set ring [dict get $pair ring]
        lassign [dict get $pair gap] gap0 gap1
        set middle [draw::snap [expr {($gap0 + $gap1) / 2.0}]]
        set top [lindex [dict get $pair box] 3]

        # A and B straight from nMOS to pMOS
        foreach c {0 1} {
            set x [expr {[lindex [dict get $ncore columns] $c] + $dx}]
            set y0 [expr {[via_y [lindex [dict get $ncore strips] $c]] + $n_dy - $reach}]
            set y1 [expr {-[via_y [lindex [dict get $pcore strips] $c]] + $p_dy + $reach}]
            lappend shapes [draw::rect m2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1]
        }

        # EN up and ENB down into the gap
        set x [expr {$en_x + $dx}]
        set y0 [expr {[dict get $ncore gate_y] + $n_dy - $reach}]
        lappend shapes [draw::rect m2 [expr {$x - $half}] $y0 [expr {$x + $half}] [expr {$middle + $half}]]
        set x [expr {$enb_x + $dx}]
        set y1 [expr {-[dict get $pcore gate_y] + $p_dy + $reach}]
        lappend shapes [draw::rect m2 [expr {$x - $half}] [expr {$middle - $half}] [expr {$x + $half}] $y1]

        set ports [dict create \
            A [list m2 [expr {$a_x + $dx}] $middle inout] \
            B [list m2 [expr {$b_x + $dx}] $middle inout] \
            EN [list m2 [expr {$en_x + $dx}] $middle input] \
            ENB [list m2 [expr {$enb_x + $dx}] $middle input] \
            VSS [list m1 [expr {[lindex [dict get $pair box] 2] / 2}] [expr {$ring / 2}] inout] \
            VDD [list m1 [expr {[lindex [dict get $pair box] 2] / 2}] [expr {$top - $ring / 2}] inout]]
        close_cell $name $shapes [dict create ports $ports box [dict get $pair box] \
            transistors 2 rings 2]
    }

    # Bare transistor for use inside a guard ring; keepout gives the ring's inner box
    proc transistor {{given {}}} {
        lassign [sizes transistor {type n w 0.6 l 0.13} $given [list \
            type choice {n p} \
            w length [rules::contacted_width] \
            l length [rules::min_l]]] size normal
        set name [params::cell_name mos $normal]
        if {![open_cell $name]} {
            return $name
        }
        dict with size {}
        set core [mos::core $type $w $l 1 {} {}]
        set columns [dict get $core columns]
        set ports [dict create \
            G [list m1 [expr {[lindex [dict get $core gate_m1] 0] + 80}] [dict get $core gate_y] input]]
        foreach c {0 1} port {S D} {
            lassign [lindex [dict get $core strips] $c] x0 y0 x1 y1
            dict set ports $port [list m1 [lindex $columns $c] [draw::snap [expr {($y0 + $y1) / 2.0}]] inout]
        }
        close_cell $name [dict get $core shapes] [dict create ports $ports \
            keepout [dict get $core keepout] box [draw::bbox [dict get $core shapes]] \
            transistors 1 rings 0]
    }

    # Guard ring of kind p or n around an inner box of width by height
    proc guard_ring {{given {}}} {
        set inner [ring::min_inner]
        lassign [sizes guard_ring {kind p width 1.0 height 1.0 ring 0.3} $given [list \
            kind choice {p n} \
            width length $inner \
            height length $inner \
            ring length [ring::min_width]]] size normal
        set name [params::cell_name ring $normal]
        if {![open_cell $name]} {
            return $name
        }
        dict with size {}
        set shapes [ring::shapes $kind [list $ring $ring [expr {$ring + $width}] [expr {$ring + $height}]] $ring]
        set ports [dict create [expr {$kind eq "p" ? "VSS" : "VDD"}] \
            [list m1 [expr {$ring + $width / 2}] [expr {$ring / 2}] inout]]
        close_cell $name $shapes [dict create ports $ports \
            box [list 0 0 [expr {$width + 2 * $ring}] [expr {$height + 2 * $ring}]] \
            inner [list $ring $ring [expr {$ring + $width}] [expr {$ring + $height}]] \
            transistors 0 rings 1]
    }
}
